# PLACEMENT
# Rows from the top, each a list of islands from left to right. An island is one generated device
# on one diffusion, given by its strip nets from left to right and its gate nets. A gate "=" is a
# dummy tied to the outer strip beside it (to both strips of a one-finger island).
#   row 1, VDD well   M7/M8 as ABBA, M5/M6 on a shared source, the tail between two dummies, and
#                     the bias copies MPB, MPN and MPC
#   row 2, TAIL well  input pair AABBBBAAAABBBBAA between two dummies (A = M1), and outside the
#                     well the bias sinks MNB and MNC
#   row 3             NMOS cascodes as ABABABAB (A = M9), two fingers an island on a shared drain
#   rows 4 and 5      folding sinks as a cross-quad, AABBBBAA over BBAAAABB (A = M11)
# The cascodes alternate rather than share a centroid, so that every FOLDL strip faces what the
# matching FOLDR strip faces; their own mismatch is divided by their gain. Their drains are the
# shared strips because MIRB is the node where capacitance costs the most GBW. FOLDL runs down at
# x = -13 and FOLDR at x = +13, and every FOLDL track is a FOLDR track turned half a turn about the
# centre of its row or of the sink block, so both nets see the same wiring.
# Each row: centre y, the island centred at x = 0 (or the row's left edge), and its islands.

set rows {
    {0 T {
        {D1   pmos 4 0.5 {VDD VDD} {=}}
        {C7a  pmos 4 0.5 {PSL MIRA} {MIRB}}
        {C8   pmos 4 0.5 {PSR OUT PSR} {MIRB MIRB}}
        {C7b  pmos 4 0.5 {MIRA PSL} {MIRB}}
        {M56  pmos 4 1.5 {PSL VDD PSR} {MIRA MIRA}}
        {T    pmos 4 2 {VDD VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD VDD}
                       {= IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS =}}
        {B1   pmos 4 2 {IBIAS VDD VBN} {IBIAS IBIAS}}
        {B2   pmos 4 2 {VBNC VDD VDD} {IBIAS =}}
    }}
    {-9.0 P {
        {P    pmos 8 1 {TAIL TAIL FOLDL TAIL FOLDR TAIL FOLDR TAIL FOLDL TAIL FOLDL TAIL FOLDR TAIL FOLDR TAIL FOLDL TAIL TAIL}
                       {= INP INP INN INN INN INN INP INP INP INP INN INN INN INN INP INP =}}
        {space 1.03}
        {NB   nmos 9 4 {VSS VBN} {VBN}}
        {NC   nmos 5 2 {VSS NCD VSS NCD VSS} {NCD NCD NCD NCD}}
    }}
    {-19.1 -26.52 {
        {DL   nmos 5 2 {VSS VSS} {=}}
        {space 1.5}
        {C9a  nmos 5 2 {FOLDL MIRB FOLDL} {VBNC VBNC}}
        {C10a nmos 5 2 {FOLDR OUT FOLDR} {VBNC VBNC}}
        {C9b  nmos 5 2 {FOLDL MIRB FOLDL} {VBNC VBNC}}
        {C10b nmos 5 2 {FOLDR OUT FOLDR} {VBNC VBNC}}
        {C9c  nmos 5 2 {FOLDL MIRB FOLDL} {VBNC VBNC}}
        {C10c nmos 5 2 {FOLDR OUT FOLDR} {VBNC VBNC}}
        {C9d  nmos 5 2 {FOLDL MIRB FOLDL} {VBNC VBNC}}
        {C10d nmos 5 2 {FOLDR OUT FOLDR} {VBNC VBNC}}
        {space 1.5}
        {DR   nmos 5 2 {VSS VSS} {=}}
    }}
    {-28.1 S4 {
        {S4   nmos 9 4 {VSS VSS FOLDL VSS FOLDR VSS FOLDR VSS FOLDL VSS VSS} {= VBN VBN VBN VBN VBN VBN VBN VBN =}}
    }}
    {-39.1 S5 {
        {S5   nmos 9 4 {VSS VSS FOLDR VSS FOLDL VSS FOLDL VSS FOLDR VSS VSS} {= VBN VBN VBN VBN VBN VBN VBN VBN =}}
    }}
}

# Resistors: segment length, segment x from the first end, y of the top heads. Segments are
# joined top and bottom in turn. RP runs from MIRA to MIRB and RN from VBNC to NCD.
set resistors {
    {RP 45 {-32.2 -33.7} -0.3}
    {RN 38.335 {31.2 32.7 34.2} -0.3}
}

# GEOMETRY (um)
set gap 0.6                         ;# active to active between islands
set taps {
    {n VDD 3.2 -29.35 28.0}
    {n TAIL -14.2 -12.4 12.4}
    {p VSS -15.4 -29.5 29.5}
    {p VSS -22.6 -26.9 26.9}
    {p VSS -33.6 -22.2 22.2}
    {p VSS -44.6 -22.2 22.2}
}
set wells {
    {-30.0 -2.5 28.6 3.8}
    {-13.2 -14.8 13.2 -4.4}
}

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

# Each device is generated once and only its cell is kept. The prototype instance is deleted and
# the selection cleared, because gencell edits a selected instance instead of making a new one.
array set generated {}
proc generate {type width length {fingers 1}} {
    global generated
    set key "$type $width $length $fingers"
    if {[info exists generated($key)]} { return $generated($key) }
    set before [cellname list allcells]
    if {$type eq "rppd"} {
        magic::gencell sg13g2::rppd prototype w $width l $length bar 0 guard 0 doports 0
    } else {
        magic::gencell sg13g2::sg13_lv_$type prototype w $width l $length nf $fingers doports 0
    }
    select cell prototype
    delete
    select clear
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0} {
            set generated($key) $cell
            return $cell
        }
    }
    error "no cell generated for $key"
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# Via targets: strips {net x y_low y_high}, where a via2 may sit anywhere from y_low to y_high,
# and gate bars {net x y}. Tracks are third metal {net y x1 x2}, risers fourth metal {net x y1 y2}.
set strips {}
set bars {}
set tracks {}
set risers {}
array set islands {}                ;# name -> centre x, pitch, fingers

proc track {net y x1 x2} {
    global tracks
    if {abs($x2 - $x1) < 0.3} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.3}]
        set x2 [expr {$middle + 0.3}]
    }
    lappend tracks [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

proc riser {net x y1 y2} {
    global risers
    lappend risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc strip_x {name index} {
    global islands
    lassign $islands($name) x pitch fingers
    return [expr {$x + ($index - $fingers / 2.0) * $pitch}]
}

proc gate_x {name index} {
    return [expr {([strip_x $name $index] + [strip_x $name [expr {$index + 1}]]) / 2.0}]
}

# First metal from a dummy's gate bars (both ends) to one of its strips.
proc tie_gate {x_strip x_gate length y half} {
    set bar_half [expr {$length / 2.0 - 0.035}]
    set far [expr {$x_gate + ($x_gate > $x_strip ? $bar_half : -$bar_half)}]
    foreach side {1 -1} {
        set edge [expr {$y + $side * $half}]
        rect metal1 [expr {$x_strip - 0.15}] [expr {$edge - $side * 0.3}] [expr {$x_strip + 0.15}] [expr {$edge + $side * 0.325}]
        rect metal1 [expr {$x_strip - 0.15}] [expr {$edge + $side * 0.115}] $far [expr {$edge + $side * 0.325}]
    }
}

# An island centred at (x, y). Its strips are l + 0.38 apart, and its gate bars (second metal)
# lie 0.22 um beyond each end of the active area.
proc island {spec x y} {
    global strips bars islands
    lassign $spec name type width length nets gates
    set fingers [llength $gates]
    set islands($name) [list $x [expr {$length + 0.38}] $fingers]
    place [generate $type $width $length $fingers] $name $x $y
    set half [expr {$width / 2.0}]
    # Gate bars of short devices are under the minimum second-metal area (M2.d), so they are
    # lengthened outwards.
    set narrow [expr {($length - 0.22) * 0.29 < 0.144}]
    set index 0
    foreach net $nets {
        lappend strips [list $net [strip_x $name $index] [expr {$y - $half + 0.15}] [expr {$y + $half - 0.15}]]
        incr index
    }
    set index 0
    foreach net $gates {
        set xg [gate_x $name $index]
        if {$narrow} {
            foreach side {1 -1} {
                set edge [expr {$y + $side * $half}]
                rect metal2 [expr {$xg - $length / 2.0 + 0.11}] [expr {$edge + $side * 0.075}] [expr {$xg + $length / 2.0 - 0.11}] [expr {$edge + $side * 0.65}]
            }
        }
        if {$net ne "="} {
            foreach side {1 -1} {
                lappend bars [list $net $xg [expr {$y + $side * ($half + 0.22)}]]
            }
        } elseif {$fingers == 1} {
            tie_gate [strip_x $name 0] $xg $length $y $half
            tie_gate [strip_x $name 1] $xg $length $y $half
        } else {
            set outer [expr {$index == 0 ? 0 : $fingers}]
            tie_gate [strip_x $name $outer] $xg $length $y $half
        }
        incr index
    }
}

proc island_width {spec} {
    lassign $spec name type width length nets gates
    return [expr {[llength $gates] * ($length + 0.38) + 0.3}]
}

# Substrate and well ties: diffusion, contacts and first metal, with a via stack every 3 um or so
# up to a third-metal track along the row.
proc tap_row {kind net y x1 x2} {
    rect ${kind}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    set count [expr {max(1, int(($x2 - $x1 - 1.2) / 3.0))}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$x1 + 0.6 + $index * ($x2 - $x1 - 1.2) / $count}]
        via via1 $x $y
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        via via2 $x $y
    }
    track $net $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
}

# A one-finger dummy's gate tie carried up to the tap row above it on first metal.
proc dummy_to_tap {name y half tap_y} {
    set x [gate_x $name 0]
    rect metal1 [expr {$x - 0.15}] [expr {$y + $half + 0.115}] [expr {$x + 0.15}] [expr {$tap_y + 0.15}]
}

# DEVICES
load ota -silent
box 0 0 0 0

foreach row $rows {
    lassign $row y anchor specs
    # left edge from the anchor's centre at x = 0, or given
    set x 0
    if {[string is double $anchor]} { set x $anchor; set specs_before {} } else { set specs_before $specs }
    foreach spec $specs_before {
        if {[lindex $spec 0] eq $anchor} {
            set x [expr {$x - [island_width $spec] / 2.0}]
            break
        }
        set x [expr {$x - ([lindex $spec 0] eq "space" ? [lindex $spec 1] : [island_width $spec] + $gap)}]
    }
    foreach spec $specs {
        if {[lindex $spec 0] eq "space"} {
            set x [expr {$x - $gap + [lindex $spec 1]}]
            continue
        }
        set width [island_width $spec]
        island $spec [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
}

set heads {}
foreach resistor $resistors {
    lassign $resistor name length columns top
    set cell [generate rppd 0.5 $length]
    set centre [expr {$top - $length / 2.0 - 0.24}]
    set bottom [expr {2 * $centre - $top}]
    set index 0
    foreach x $columns {
        place $cell $name$index $x $centre
        incr index
        # head pads lengthened outwards for M2.d
        rect metal2 [expr {$x - 0.18}] [expr {$top - 0.185}] [expr {$x + 0.18}] [expr {$top + 0.285}]
        rect metal2 [expr {$x - 0.18}] [expr {$bottom - 0.285}] [expr {$x + 0.18}] [expr {$bottom + 0.185}]
    }
    # joints alternately at the bottom and the top, on second metal
    for {set index 1} {$index < [llength $columns]} {incr index} {
        set y [expr {$index % 2 ? $bottom : $top}]
        rect metal2 [lindex $columns [expr {$index - 1}]] [expr {$y - 0.185}] [lindex $columns $index] [expr {$y + 0.185}]
    }
    set last [expr {[llength $columns] % 2 ? $bottom : $top}]
    lappend heads [list $name [lindex $columns 0] $top [lindex $columns end] $last]
    # EXTBlock is not written by Magic, so it is given as a mask hint over each segment.
    foreach x $columns {
        lappend extblock [snap [expr {$x - 0.45}]] [snap [expr {$bottom - 0.43}]] [snap [expr {$x + 0.45}]] [snap [expr {$top + 0.43}]]
    }
}
property MASKHINTS_EXTBLOCK $extblock

# WELLS AND TAPS
foreach well $wells {
    rect nwell {*}$well
}
foreach tap $taps {
    tap_row {*}$tap
}
dummy_to_tap D1 0 2 3.2
dummy_to_tap DL -19.1 2.5 -15.4
dummy_to_tap DR -19.1 2.5 -15.4

# ROUTING
# Heights are absolute. A gate strap lies w/2 + 0.22 um from its row's centre, over the bars.
lassign [lindex $heads 0] - rp_mira rp_top rp_mirb -
lassign [lindex $heads 1] - rn_vbnc rn_top rn_ncd rn_bottom
lappend strips [list MIRA $rp_mira $rp_top $rp_top] [list MIRB $rp_mirb $rp_top $rp_top]
lappend strips [list VBNC $rn_vbnc $rn_top $rn_top] [list NCD $rn_ncd $rn_bottom $rn_bottom]

# row 1: supply, mirror, tail and bias
track VDD 1.5 [strip_x D1 0] [strip_x B2 2]
foreach x {-27 -13 0 13 27} {
    riser VDD $x 1.5 3.2
}
track PSL 0.9 [strip_x C7a 0] [strip_x M56 0]
track PSR 0.3 [strip_x C8 0] [strip_x M56 2]
track MIRA -0.3 $rp_mira [strip_x M56 1]
track MIRA 2.22 [gate_x M56 0] [gate_x M56 1]
riser MIRA [strip_x M56 1] -0.3 2.22
track OUT -0.9 [strip_x C8 1] [strip_x C8 1]
track MIRB 2.22 $rp_mirb [gate_x C7b 0]
track MIRB $rp_top [expr {$rp_mirb - 0.3}] [expr {$rp_mirb + 0.3}]
track TAIL -1.5 [strip_x T 2] [strip_x T 12]
track IBIAS 2.22 [gate_x T 1] [gate_x B2 0]
track IBIAS -0.3 [strip_x B1 0] [strip_x B1 0]
riser IBIAS [strip_x B1 0] -0.3 2.22
track VBN -0.9 [strip_x B1 2] [strip_x B2 1]
track VBNC -0.3 [strip_x B2 0] $rn_vbnc

# row 2: input pair and bias sinks
set vbn_x [strip_x B2 1]
set vbnc_x [strip_x B2 0]
track FOLDL -7.8 -13 [strip_x P 16]
track FOLDR -10.2 [strip_x P 2] 13
track TAIL -9.0 [strip_x P 0] [strip_x P 18]
track INP -4.78 [gate_x P 1] [gate_x P 16]
track INN -13.22 [gate_x P 1] [gate_x P 16]
foreach x {-6 6} {
    riser TAIL $x -14.2 -1.5
}
track VBN -5.5 [strip_x NB 1] $vbn_x
track VBN -4.28 [gate_x NB 0] $vbn_x
track VSS -12.5 [strip_x NB 0] [strip_x NC 4]
track VSS -10.5 [strip_x NC 0] [strip_x NC 4]
riser VSS [strip_x NC 4] -15.4 -10.5
track NCD -7.5 [strip_x NC 1] $rn_ncd
track NCD -6.28 [gate_x NC 0] $rn_ncd
track NCD $rn_bottom [expr {$rn_ncd - 0.3}] [expr {$rn_ncd + 0.3}]
riser NCD $rn_ncd $rn_bottom -6.28

# row 3: NMOS cascodes
# MIRB and OUT span the FOLD tracks' whole length, so that those see the same neighbours.
track MIRB -17.3 $rp_mirb [strip_x C10d 2]
track FOLDL -18.5 [strip_x C9a 0] [strip_x C10d 2]
track FOLDR -19.7 [strip_x C9a 0] [strip_x C10d 2]
track OUT -20.9 [strip_x C8 1] [strip_x C10d 2]
track VBNC -16.38 [gate_x C9a 0] $vbnc_x
riser MIRB $rp_mirb -17.3 2.22
riser OUT [strip_x C8 1] -20.9 -0.9
riser VBNC $vbnc_x -16.38 -0.3

# rows 4 and 5: folding sinks
# The lower row takes its gates at the bottom, so that each FOLD track lies once near a strap.
foreach {name y side} {S4 -28.1 1 S5 -39.1 -1} {
    track VSS $y [strip_x $name 0] [strip_x $name 10]
    track FOLDL [expr {$y + 1.2}] [strip_x $name 2] [strip_x $name 8]
    track FOLDR [expr {$y - 1.2}] [strip_x $name 2] [strip_x $name 8]
    track VBN [expr {$y + $side * 4.72}] [gate_x $name 1] $vbn_x
}
riser FOLDL -13 -37.9 -7.8
riser FOLDR 13 -40.3 -10.2
riser VBN $vbn_x -43.82 -0.9
foreach x {-19 0 19} {
    riser VSS $x -44.6 -15.4
}

# DRAWING THE ROUTES
# Vias go wherever a track meets a strip or a bar of its own net, and a riser a track.
proc overlaps {low1 high1 low2 high2 space} {
    return [expr {$low1 < $high2 + $space && $low2 < $high1 + $space}]
}

foreach one $tracks {
    lassign $one net y x1 x2
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    foreach strip $strips {
        lassign $strip other x low high
        if {$other eq $net && $x >= $x1 - 0.01 && $x <= $x2 + 0.01 && $y >= $low - 0.001 && $y <= $high + 0.001} {
            via via2 $x $y
        }
    }
    foreach bar $bars {
        lassign $bar other x bar_y
        if {$other eq $net && $x >= $x1 - 0.01 && $x <= $x2 + 0.01 && abs($y - $bar_y) < 0.01} {
            via via2 $x $y
        }
    }
    foreach two $tracks {
        lassign $two other y_other low high
        if {$other ne $net && abs($y - $y_other) < 0.51 && [overlaps $x1 $x2 $low $high 0.51]} {
            error "tracks $net and $other too close at y = $y"
        }
    }
}
foreach one $risers {
    lassign $one net x y1 y2
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    set joined 0
    foreach two $tracks {
        lassign $two other y low high
        if {$other eq $net && $x >= $low - 0.01 && $x <= $high + 0.01 && $y >= $y1 - 0.001 && $y <= $y2 + 0.001} {
            via via3 $x $y
            incr joined
        }
    }
    if {$joined < 2} { error "riser $net at x = $x meets $joined tracks" }
    foreach two $risers {
        lassign $two other x_other low high
        if {$other ne $net && abs($x - $x_other) < 0.51 && [overlaps $y1 $y2 $low $high 0.51]} {
            error "risers $net and $other too close at x = $x"
        }
    }
}

# PORTS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}
port_label INP metal3 0 -4.78
port_label INN metal3 0 -13.22
port_label OUT metal3 -20 -20.9
port_label IBIAS metal3 5 2.22
port_label VDD metal3 5 3.2
port_label VSS metal3 5 -44.6

# OUTPUT
select top cell
puts "ota: [box values] um"
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
