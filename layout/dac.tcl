# PLACEMENT RULE
# Each row holds one unit sink (0.5/160 um) followed by its own cascode (0.5/10 um). The active
# rows, 127 units, the two halves of the half-LSB unit and the N reference rows, are numbered from
# the top and stacked about the centre row c = N / 2 + 64 (row 192 for N = 256):
#   row c                   bit 0
#   rows c - 1 and c + 1    half unit, MHB above and MHT below
#   pair p = 0 .. N/2 + 62  rows c - (p + 2) and c + (p + 2), both for the same unit or reference
# 63 pairs hold units and N / 2 pairs reference rows. Unit slot s = 0 .. 62 takes the pair where
# round((p + 1) * 63 / (N / 2 + 63)) reaches s + 1, so the units fall evenly among the reference
# rows, outwards in the order of s, and the reference's mean sees the same linear and quadratic
# gradient as the units' mean. Slot s is for bit 6 minus the number of trailing zeros of s + 1.
# Bit 6 gets the even slots, bit 5 every fourth slot, and so on down to bit 1 at slot 31, so every
# bit is spread over the whole height. A gradient from top to bottom cancels because each bit and
# the reference are symmetric about row c, and one from left to right because every row spans the
# full width. Tap rows sit every 16 rows, symmetric as well, to meet the 20 um latch-up rule (LU.b).
# Two dummy rows close the array at the top and the bottom, and a dummy device as tall as the array
# runs down each side. Every row is bridged on first metal to the left side dummy, which carries VSS.

set refs 256                        ;# reference rows N, an even number
set pairs [expr {63 + $refs / 2}]
set centre [expr {$pairs + 1}]
set active_rows [expr {2 * $centre + 1}]
set tap_after {}                    ;# tap rows, in rows from the centre
for {set offset 8.5} {$offset < $centre} {set offset [expr {$offset + 16}]} {
    lappend tap_after $offset
}

proc bit_of_slot {slot} {
    set n [expr {$slot + 1}]
    set zeros 0
    while {$n % 2 == 0} {
        set n [expr {$n / 2}]
        incr zeros
    }
    return [expr {6 - $zeros}]
}

# content of each pair, outwards: a bit, or ref
set pair_content {}
set units 0
for {set pair 0} {$pair < $pairs} {incr pair} {
    if {(2 * ($pair + 1) * 63 + $pairs) / (2 * $pairs) > $units} {
        lappend pair_content [bit_of_slot $units]
        incr units
    } else {
        lappend pair_content ref
    }
}

proc row_content {row} {
    global centre pair_content
    set distance [expr {abs($row - $centre)}]
    if {$distance == 0} { return 0 }
    if {$row == $centre - 1} { return hb }
    if {$row == $centre + 1} { return ht }
    return [lindex $pair_content [expr {$distance - 2}]]
}

# slots from the top: tap, dummies, active rows with tap rows between them, dummies, tap
set slots {tap dummy dummy}
for {set row 0} {$row < $active_rows} {incr row} {
    lappend slots $row
    foreach offset $tap_after {
        if {$row == $centre - $offset - 0.5 || $row == $centre + $offset - 0.5} {
            lappend slots tap
        }
    }
}
lappend slots dummy dummy tap

# GEOMETRY (um)
set pitch 1.5
set gap 0.6                         ;# active to active along a row
set unit_half 80.34                 ;# half the active length of the generated 0.5/160 um device
set short_half 5.34                 ;# the same for 0.5/10 um
set column_half 0.84                ;# the same for the side dummies, l = 1 um
set left_column_x $column_half
set unit_x [expr {2 * $column_half + $gap + $unit_half}]
set cascode_x [expr {$unit_x + $unit_half + $gap + $short_half}]
set right_column_x [expr {$cascode_x + $short_half + $gap + $column_half}]
set right_edge [expr {$right_column_x + $column_half}]
set bus_x0 [expr {$right_edge + 1.6}]
set bus_pitch 1.0
set buses {REFD Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH}
# REFD carries the reference rows' noise across 4 Mohm, so it runs nearest the rows, where no
# reference stub crosses a Y bus, and 4 um from Y0 to keep the coupling into the steered drains small.
set refd_gap 3.0
proc bus_x {bus} {
    global bus_x0 bus_pitch buses refd_gap
    set index [lsearch $buses $bus]
    return [expr {$bus_x0 + $index * $bus_pitch + ($index > 0 ? $refd_gap : 0)}]
}
set slot_count [llength $slots]
proc slot_y {index} {
    global slot_count pitch
    return [expr {($slot_count - 1 - $index) * $pitch}]
}

# The side dummies span the device rows, from the top dummy row to the bottom one.
set column_width [expr {($slot_count - 3) * $pitch + 0.5}]
set column_y [expr {([slot_y 1] + [slot_y [expr {$slot_count - 2}]]) / 2}]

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

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The generator's second-metal pads of the row devices are under the minimum area (M2.d), so each
# is lengthened outwards into the gap between devices.
proc place {cell half name x y {lengthen 1}} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    if {!$lengthen} { return }
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($half - 0.25)}]
        set outer [expr {$x + $side * ($half + 0.11)}]
        rect metal2 $inner [expr {$y - 0.22}] $outer [expr {$y + 0.22}]
    }
}

# Source and drain pads sit 0.19 um beyond the poly, one at each end of a device.
proc pad_x {x half side} {
    return [expr {$x + $side * ($half - 0.15)}]
}

# Gate tied to both pads with first metal, for dummies.
proc tie_dummy {x half y} {
    foreach side {-1 1} {
        set outer [expr {$x + $side * $half}]
        set inner [expr {$x + $side * ($half - 0.3)}]
        set strip_end [expr {$x + $side * ($half - 0.54)}]
        rect metal1 $inner [expr {$y - 0.575}] $outer [expr {$y + 0.575}]
        rect metal1 $strip_end [expr {$y + 0.365}] $outer [expr {$y + 0.575}]
        rect metal1 $strip_end [expr {$y - 0.575}] $outer [expr {$y - 0.365}]
    }
}

# Gate of a side dummy tied to both of its source and drain strips at each end.
proc tie_column {x y width} {
    foreach side {-1 1} {
        set edge [expr {$y + $side * $width / 2}]
        rect metal1 [expr {$x - 0.84}] [expr {$edge - $side * 0.2}] [expr {$x + 0.84}] [expr {$edge + $side * 0.325}]
    }
}

# First metal between the facing pads of two neighbours in a row.
proc bridge {x_left half_left x_right half_right y} {
    rect metal1 [expr {$x_left + $half_left - 0.3}] [expr {$y - 0.18}] [expr {$x_right - $half_right + 0.3}] [expr {$y + 0.18}]
}

# Drain stub on the third metal from the cascode to its bus on the fourth.
proc drain_stub {y bus} {
    global cascode_x short_half
    set from [pad_x $cascode_x $short_half 1]
    set to [bus_x $bus]
    via via2 $from $y
    rect metal3 [expr {$from - 0.15}] [expr {$y - 0.15}] [expr {$to + 0.15}] [expr {$y + 0.15}]
    via via3 $to $y
}

# DEVICES
# Each device is generated once and only its cell is kept. The prototype instance is deleted and
# the selection cleared, because gencell edits a selected instance instead of making a new one.
proc generate {width length} {
    set before [cellname list allcells]
    magic::gencell sg13g2::sg13_lv_nmos prototype w $width l $length nf 1
    select cell prototype
    delete
    select clear
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0} { return $cell }
    }
    error "no cell generated for l = $length"
}
load dac_array -silent
box 0 0 0 0
set unit_cell [generate 0.5 160]
set short_cell [generate 0.5 10]
set column_cell [generate $column_width 1]

# SIDE DUMMIES
place $column_cell $column_half MDL $left_column_x $column_y 0
tie_column $left_column_x $column_y $column_width
place $column_cell $column_half MDR $right_column_x $column_y 0
tie_column $right_column_x $column_y $column_width

# ROWS
set count [dict create 0 0 1 0 2 0 3 0 4 0 5 0 6 0]
set references 0                    ;# reference rows so far
set dummies 0                       ;# dummy rows so far
set first_y {}
set last_y {}
set placement {}                    ;# content and y of every active row, from the top
for {set index 0} {$index < $slot_count} {incr index} {
    set slot [lindex $slots $index]
    set y [slot_y $index]

    # The tap rows stop 0.4 um short of the side dummies, and their first metal runs on to the
    # dummies' source and drain strips.
    if {$slot eq "tap"} {
        set left [expr {2 * $column_half + 0.4}]
        set right [expr {$right_column_x - $column_half - 0.4}]
        rect psd $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        rect psc [expr {$left + 0.3}] [expr {$y - 0.1}] [expr {$right - 0.3}] [expr {$y + 0.1}]
        rect metal1 [expr {$left_column_x + 0.54}] [expr {$y - 0.15}] [expr {$right_column_x - 0.54}] [expr {$y + 0.15}]
        # The outer tap rows lie beyond the ends of those strips and are joined to them here.
        if {$index == 0 || $index == $slot_count - 1} {
            rect metal1 [expr {$left_column_x + 0.54}] $y [expr {$left_column_x + 0.84}] $column_y
            rect metal1 [expr {$right_column_x - 0.84}] $y [expr {$right_column_x - 0.54}] $column_y
        }
        continue
    }

    if {$slot eq "dummy"} {
        place $unit_cell $unit_half MDU[incr dummies] $unit_x $y
        tie_dummy $unit_x $unit_half $y
        place $short_cell $short_half MDS$dummies $cascode_x $y
        tie_dummy $cascode_x $short_half $y
        bridge $left_column_x $column_half $unit_x $unit_half $y
        bridge $unit_x $unit_half $cascode_x $short_half $y
        bridge $cascode_x $short_half $right_column_x $column_half $y
        continue
    }

    if {$first_y eq ""} { set first_y $y }
    set last_y $y
    set content [row_content $slot]
    lappend placement "$content [snap $y]"
    switch $content {
        hb {
            # Lower half device: source to VSS, drain (XHM) down the second pad column to MHT.
            place $unit_cell $unit_half MHB $unit_x $y
            bridge $left_column_x $column_half $unit_x $unit_half $y
            via via2 [pad_x $unit_x $unit_half 1] $y
            set xhm_y $y
        }
        ht {
            # Upper half device: its drain (XH) crosses the row on the fourth metal to MCH, because
            # the first pad column carries VSS in all other rows.
            place $unit_cell $unit_half MHT $unit_x $y
            place $short_cell $short_half MCH $cascode_x $y
            set from [pad_x $unit_x $unit_half -1]
            set to [pad_x $cascode_x $short_half -1]
            foreach x [list $from $to] {
                via via2 $x $y
                rect metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
                via via3 $x $y
            }
            rect metal4 [expr {$from - 0.15}] [expr {$y - 0.15}] [expr {$to + 0.15}] [expr {$y + 0.15}]
            set x [pad_x $unit_x $unit_half 1]
            via via2 $x $y
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$xhm_y + 0.15}]
            drain_stub $y YH
        }
        ref {
            place $unit_cell $unit_half MR$references $unit_x $y
            place $short_cell $short_half MCR$references $cascode_x $y
            incr references
            bridge $left_column_x $column_half $unit_x $unit_half $y
            bridge $unit_x $unit_half $cascode_x $short_half $y
            drain_stub $y REFD
        }
        default {
            set bit $content
            set number [dict get $count $bit]
            dict incr count $bit
            place $unit_cell $unit_half MU${bit}_$number $unit_x $y
            place $short_cell $short_half MC${bit}_$number $cascode_x $y
            bridge $left_column_x $column_half $unit_x $unit_half $y
            bridge $unit_x $unit_half $cascode_x $short_half $y
            drain_stub $y Y$bit
        }
    }
}

# Every bit must hold exactly its binary weight.
foreach bit {0 1 2 3 4 5 6} {
    if {[dict get $count $bit] != (1 << $bit)} {
        puts stderr "bit $bit has [dict get $count $bit] units"
        exit 1
    }
}
if {$references != $refs} {
    puts stderr "$references reference rows drawn"
    exit 1
}

# STRAPS AND BUSES
set top [expr {[slot_y 0] + 0.2}]
set bottom [expr {[slot_y [expr {$slot_count - 1}]] - 0.2}]

# The gate straps stop at the last active rows, so the dummy rows keep their own gates.
foreach offset {-60 -30 0 30 60} {
    set x [expr {$unit_x + $offset}]
    rect metal2 [expr {$x - 0.18}] [expr {$last_y - 0.615}] [expr {$x + 0.18}] [expr {$first_y + 0.615}]
}
rect metal2 [expr {$cascode_x - 0.18}] [expr {$last_y - 0.615}] [expr {$cascode_x + 0.18}] [expr {$first_y + 0.615}]

foreach bus $buses {
    set x [bus_x $bus]
    rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

# PORTS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}
port_label NBIAS metal2 $unit_x [expr {$first_y + 0.47}]
port_label NCAS metal2 $cascode_x [expr {$first_y + 0.47}]
foreach bus $buses {
    port_label $bus metal4 [bus_x $bus] [expr {$top - 0.5}]
}
# VSS needs a shape of the top cell under its label, so a piece of the left dummy's strip is drawn again.
rect metal2 [expr {$left_column_x + 0.59}] [expr {$column_y - 0.5}] [expr {$left_column_x + 0.79}] [expr {$column_y + 0.5}]
port_label VSS metal2 [expr {$left_column_x + 0.69}] $column_y

# OUTPUT
select top cell
puts "dac_array: [box values] um"
file mkdir build/gds
gds write build/gds/dac_array.gds

# The gradient testbench takes each row's place from this table, because the C-only extraction
# keeps no device positions.
set table [open build/gds/dac_array.rows w]
puts $table [join $placement "\n"]
close $table
quit -noprompt
