# PLACEMENT
# Three rhigh bars of 0.5/34 um stand side by side at the generator's 0.98 um pitch, running
# along y. The middle one is R1, with VCM at its lower end and VCMF at its upper end, and the outer
# two are dummies tied to VSS at both ends. A substrate ring on VSS encloses them, 1 um clear of
# their poly. C1 stands right of the ring with its top edge level with the ring's:
#   VCMF        second metal from the upper end, up to TopMetal1 and into C1's top plate
#   VSS         first metal from the ring to C1's bottom plate
#   VCM         second metal down from the lower end to the cell's edge

set segment_length 34
set bars 3
set bar_pitch 0.98
set head_centre [expr {$segment_length / 2.0 + 0.28}]
set poly_half_length [expr {$segment_length / 2.0 + 0.43}]
set poly_half_width [expr {($bars - 1) * $bar_pitch / 2 + 0.25}]

# GEOMETRY (um)
# The ring's pSD must stay apart from the bars' pSD, which rhigh_layers.py copies to nSD and
# EXTBlock, and 0.31 um from that EXTBlock (EXTB.c).
set ring_clearance 1.0              ;# from the bars' poly to the ring's diffusion
set ring_width 0.4
set resistor_x [expr {$poly_half_width + $ring_clearance + $ring_width}]
set resistor_y [expr {$poly_half_length + $ring_clearance + $ring_width}]
set ring_right [expr {2 * $resistor_x}]
set ring_top [expr {2 * $resistor_y}]
set upper_head [expr {$resistor_y + $head_centre}]
set lower_head [expr {$resistor_y - $head_centre}]

set stack_x [expr {$ring_right + 1.74}]
set stack_y [expr {$ring_top - 4.6}]
set plate_margin 0.6
set c_side 20.0
set c_plate [expr {$c_side + 2 * $plate_margin}]
set c_left [expr {$stack_x + 2.0}]
set c_bottom [expr {$ring_top - $c_plate}]
set vss_x [expr {$c_left + 0.4}]
set vss_y [expr {$c_bottom + 0.5}]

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

proc stack_to_metal5 {x y} {
    square via2 $x $y 0.15
    square metal3 $x $y 0.3
    square via3 $x $y 0.15
    square metal4 $x $y 0.3
    square via4 $x $y 0.15
    square metal5 $x $y 0.41
}

proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}

# DEVICES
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
load vcmf -silent
box 0 0 0 0
set bar_cell [generate rhigh w 0.5 l $segment_length nx $bars guard 0 bar 0 vias 0 doports 0]
set c_cell [generate cap_cmim w $c_side l $c_side doports 0]

box 0 0 0 0
getcell $bar_cell child 0 0 parent [snap $resistor_x]um [snap $resistor_y]um
identify R1
box 0 0 0 0
getcell $c_cell child 0 0 parent [snap [expr {$c_left + $c_plate / 2}]]um [snap [expr {$c_bottom + $c_plate / 2}]]um
identify C1

# SUBSTRATE RING
foreach {x1 y1 x2 y2} [list 0 0 $ring_right $ring_width 0 [expr {$ring_top - $ring_width}] $ring_right $ring_top \
                            0 0 $ring_width $ring_top [expr {$ring_right - $ring_width}] 0 $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
}
rect psc 0.7 0.1 [expr {$ring_right - 0.7}] 0.3
rect psc 0.7 [expr {$ring_top - 0.3}] [expr {$ring_right - 0.7}] [expr {$ring_top - 0.1}]
rect psc 0.1 0.3 0.3 [expr {$ring_top - 0.3}]
rect psc [expr {$ring_right - 0.3}] 0.3 [expr {$ring_right - 0.1}] [expr {$ring_top - 0.3}]
foreach {x1 y1 x2 y2} [list 0.05 0.05 [expr {$ring_right - 0.05}] 0.35 \
                            0.05 [expr {$ring_top - 0.35}] [expr {$ring_right - 0.05}] [expr {$ring_top - 0.05}] \
                            0.05 0.05 0.35 [expr {$ring_top - 0.05}] \
                            [expr {$ring_right - 0.35}] 0.05 [expr {$ring_right - 0.05}] [expr {$ring_top - 0.05}]] {
    rect metal1 $x1 $y1 $x2 $y2
}

# Dummies, both ends to the ring.
foreach y [list $lower_head $upper_head] {
    rect metal1 0.2 [expr {$y - 0.13}] [expr {$resistor_x - $bar_pitch + 0.23}] [expr {$y + 0.13}]
    rect metal1 [expr {$resistor_x + $bar_pitch - 0.23}] [expr {$y - 0.13}] [expr {$ring_right - 0.2}] [expr {$y + 0.13}]
}

# VCM
rect metal1 [expr {$resistor_x - 0.23}] [expr {$lower_head - 0.2}] [expr {$resistor_x + 0.23}] [expr {$lower_head + 0.2}]
square via1 $resistor_x $lower_head 0.15
rect metal2 [expr {$resistor_x - 0.2}] 0 [expr {$resistor_x + 0.2}] [expr {$lower_head + 0.2}]

# VCMF
rect metal1 [expr {$resistor_x - 0.23}] [expr {$upper_head - 0.2}] [expr {$resistor_x + 0.23}] [expr {$upper_head + 0.2}]
square via1 $resistor_x $upper_head 0.15
rect metal2 [expr {$resistor_x - 0.2}] [expr {$upper_head - 0.2}] [expr {$stack_x + 0.2}] [expr {$upper_head + 0.2}]
rect metal2 [expr {$stack_x - 0.2}] [expr {$stack_y - 0.3}] [expr {$stack_x + 0.2}] [expr {$upper_head + 0.2}]
stack_to_metal5 $stack_x $stack_y
square via5 $stack_x $stack_y 0.31
rect metal6 [expr {$stack_x - 1.0}] [expr {$stack_y - 1.0}] [expr {$c_left + $plate_margin + 1.8}] [expr {$stack_y + 1.0}]

# VSS
rect metal1 [expr {$ring_right - 0.35}] [expr {$vss_y - 0.3}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.3}]
square via1 $vss_x $vss_y 0.15
square metal2 $vss_x $vss_y 0.3
stack_to_metal5 $vss_x $vss_y

# PORTS
port_label VCM metal2 $resistor_x 0.2
port_label VCMF metal2 [expr {$ring_right + 0.6}] $upper_head
port_label VSS metal1 0.2 [expr {$ring_top / 2}]

# OUTPUT
select top cell
puts "vcmf: [box values] um"
file mkdir build/gds
gds write build/gds/vcmf.gds
quit -noprompt
