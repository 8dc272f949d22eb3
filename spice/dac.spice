* DAC: DRAWN UNIT ARRAY AND STEERING

.subckt dac IIN DUMP NBIAS NCAS REFD B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS
xarray NBIAS NCAS Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH REFD VSS dac_array
xsteer IIN DUMP Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH B0 B1 B2 B3 B4 B5 B6 DONE VDD VSS dac_steer
.ends dac
