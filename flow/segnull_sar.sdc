current_design segnull_sar

# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# Every register is clocked on the falling edge through an inverter, so the tree has no upright
# register for a reference pin. The mean arrival is added to the delays instead. With two corners
# loaded in the flow, the slow one is taken.
source /opt/signoff/sdc.tcl
set latency [mean_clock_arrival clk [expr {[sta::multi_scene] ? "slow" : ""}]]

# The comparator decides within 200 ns of rising CLK and its latch holds CMP until the next
# rising edge. The search registers read it at the falling edge.
set_input_delay -clock clk -max [expr {200 + $latency}] [get_ports cmp]
set_input_delay -clock clk -min $latency [get_ports cmp]

# CODE and DONE switch the DAC at falling CLK, and the TIA settles until the comparator decides
# at the next rising edge. The logic is given 100 ns of that half period.
set_output_delay -clock clk -max [expr {4900 - $latency}] [get_ports {code[*] done}]
set_output_delay -clock clk -min [expr {-$latency}] [get_ports {code[*] done}]

# RESET
# RST_N is asserted without regard to CLK and its release passes the synchroniser, so it keeps
# only a bound on its wire and no removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
