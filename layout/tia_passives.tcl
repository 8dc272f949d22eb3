# PLACEMENT
# Rf is ten straight rhigh bars of 0.5/193 um, side by side at the generator's 0.98 um pitch and
# running along x. Counted from the bottom, bar 0 and bar 9 are dummies tied to VSS at both ends,
# and bars 1 to 8 are R1 to R8. First metal joins them at alternate ends into one serpentine:
#   right end   IIN on bar 1, bars 2-3, 4-5 and 6-7 joined, FB on bar 8
#   left end    bars 1-2, 3-4, 5-6 and 7-8 joined
# A substrate ring on VSS encloses the bars, 1 um clear of their poly. IIN and FB leave the
# right end on the second metal. Right of the ring stand the IIN via stack, CF and then CIN:
#   IIN         up to TopMetal1, one strap across the top plates of CF and CIN
#   FB          up to the fifth metal under the left edge of CF's bottom plate
#   VSS         first metal along the bottom from the ring to CIN's bottom plate

set segment_length 193
set bars 10
set bar_pitch 0.98
set head_centre [expr {$segment_length / 2.0 + 0.28}]   ;# end contact from the middle of a bar
set poly_half_length [expr {$segment_length / 2.0 + 0.43}]
set poly_half_height [expr {($bars - 1) * $bar_pitch / 2 + 0.25}]

# GEOMETRY (um)
# The ring's pSD must stay apart from the bars' pSD, which rhigh_layers.py copies to nSD and
# EXTBlock, and 0.31 um from that EXTBlock (EXTB.c).
set ring_clearance 1.0              ;# from the bars' poly to the ring's diffusion
set ring_width 0.4
set resistor_x [expr {$poly_half_length + $ring_clearance + $ring_width}]
set resistor_y [expr {$poly_half_height + $ring_clearance + $ring_width}]
set ring_right [expr {2 * $resistor_x}]
set ring_top [expr {2 * $resistor_y}]
set right_head [expr {$resistor_x + $head_centre}]
set left_head [expr {$resistor_x - $head_centre}]
proc bar_y {bar} {
    global resistor_y bar_pitch bars
    return [expr {$resistor_y + ($bar - ($bars - 1) / 2.0) * $bar_pitch}]
}

set stack_x [expr {$ring_right + 1.74}]
set plate_margin 0.6                ;# bottom plate beyond the MIM on each side
set plate_gap 1.2
set cf_side 14.1
set cin_side 18.3
set cf_left [expr {$stack_x + 2.0}]
set cf_plate [expr {$cf_side + 2 * $plate_margin}]
set cin_left [expr {$cf_left + $cf_plate + $plate_gap}]
set cin_plate [expr {$cin_side + 2 * $plate_margin}]
set fb_x [expr {$cf_left + 0.4}]
set vss_x [expr {$cin_left + 0.4}]
set vss_y 0.5

# DRAWING HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set lower [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box ${left}um ${lower}um ${right}um ${upper}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut of each via from the second metal up to the fifth, with pads that meet the minimum areas.
proc stack_to_metal5 {x y} {
    square via2 $x $y 0.15
    square metal3 $x $y 0.3
    square via3 $x $y 0.15
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.41
}

# First metal over the ends of neighbouring bars.
proc join {x lower upper} {
    rect metal1 [expr {$x - 0.13}] [expr {[bar_y $lower] - 0.23}] [expr {$x + 0.13}] [expr {[bar_y $upper] + 0.23}]
}

# A bar's end taken up to the second metal and out to the right.
proc exit_right {bar to} {
    global right_head
    set y [bar_y $bar]
    rect metal1 [expr {$right_head - 0.2}] [expr {$y - 0.23}] [expr {$right_head + 0.2}] [expr {$y + 0.23}]
    square via1 $right_head $y 0.15
    rect metal2 [expr {$right_head - 0.2}] [expr {$y - 0.2}] [expr {$to + 0.3}] [expr {$y + 0.2}]
}

proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}

# DEVICES
# Each device is generated once and only its cell is kept, as in the DAC array.
proc generate {device args} {
    set before [cellname list allcells]
    magic::gencell sg13g2::$device prototype {*}$args
    select cell prototype
    delete
    select clear
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0} { return $cell }
    }
    error "no cell generated for $device"
}
load tia_passives -silent
box 0 0 0 0
set bar_cell [generate rhigh w 0.5 l $segment_length nx $bars guard 0 bar 0 vias 0 doports 0]
set cf_cell [generate cap_cmim w $cf_side l $cf_side doports 0]
set cin_cell [generate cap_cmim w $cin_side l $cin_side doports 0]

# The generator draws the bars along y, centred on its origin, so the cell is turned a quarter.
box 0 0 0 0
getcell $bar_cell 90 child 0 0 parent [snap $resistor_x]um [snap $resistor_y]um
identify RF
box 0 0 0 0
getcell $cf_cell child 0 0 parent [snap [expr {$cf_left + $cf_plate / 2}]]um [snap [expr {$cf_plate / 2}]]um
identify CF
box 0 0 0 0
getcell $cin_cell child 0 0 parent [snap [expr {$cin_left + $cin_plate / 2}]]um [snap [expr {$cin_plate / 2}]]um
identify CIN

# SUBSTRATE RING
foreach {x1 y1 x2 y2} [list 0 0 $ring_right $ring_width 0 [expr {$ring_top - $ring_width}] $ring_right $ring_top \
                            0 0 $ring_width $ring_top [expr {$ring_right - $ring_width}] 0 $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
}
set half [expr {$ring_width / 2}]
rect psc 0.3 0.1 [expr {$ring_right - 0.3}] 0.3
rect psc 0.3 [expr {$ring_top - 0.3}] [expr {$ring_right - 0.3}] [expr {$ring_top - 0.1}]
rect psc 0.1 0.7 0.3 [expr {$ring_top - 0.7}]
rect psc [expr {$ring_right - 0.3}] 0.7 [expr {$ring_right - 0.1}] [expr {$ring_top - 0.7}]
foreach {x1 y1 x2 y2} [list 0.05 0.05 [expr {$ring_right - 0.05}] 0.35 \
                            0.05 [expr {$ring_top - 0.35}] [expr {$ring_right - 0.05}] [expr {$ring_top - 0.05}] \
                            0.05 0.05 0.35 [expr {$ring_top - 0.05}] \
                            [expr {$ring_right - 0.35}] 0.05 [expr {$ring_right - 0.05}] [expr {$ring_top - 0.05}]] {
    rect metal1 $x1 $y1 $x2 $y2
}

# SERPENTINE
foreach bar {2 4 6} { join $right_head $bar [expr {$bar + 1}] }
foreach bar {1 3 5 7} { join $left_head $bar [expr {$bar + 1}] }

# Dummies, both ends to the ring.
foreach x [list $left_head $right_head] {
    rect metal1 [expr {$x - 0.13}] $half [expr {$x + 0.13}] [expr {[bar_y 0] + 0.23}]
    rect metal1 [expr {$x - 0.13}] [expr {[bar_y 9] - 0.23}] [expr {$x + 0.13}] [expr {$ring_top - $half}]
}

# IIN
exit_right 1 $stack_x
set iin_y [bar_y 1]
stack_to_metal5 $stack_x $iin_y
square via5 $stack_x $iin_y 0.31
set strap_end [expr {$cin_left + $plate_margin + 1.8}]
rect metal6 [expr {$stack_x - 1.0}] [expr {$iin_y - 1.0}] $strap_end [expr {$iin_y + 1.0}]

# FB
exit_right 8 $fb_x
stack_to_metal5 $fb_x [bar_y 8]

# VSS
rect metal1 [expr {$ring_right - 0.35}] 0.05 [expr {$vss_x + 0.3}] 0.35
square metal1 $vss_x $vss_y 0.3
square via1 $vss_x $vss_y 0.15
square metal2 $vss_x $vss_y 0.3
stack_to_metal5 $vss_x $vss_y

# PORTS
port_label IIN metal2 [expr {$ring_right + 0.6}] $iin_y
port_label FB metal2 [expr {$ring_right + 0.6}] [bar_y 8]
port_label VSS metal1 [expr {$ring_right / 2}] 0.2

# OUTPUT
select top cell
puts "tia_passives: [box values] um"
file mkdir build/gds
gds write build/gds/tia_passives.gds
quit -noprompt
