# PLACEMENT AND MATCHING
# The core is mirror-symmetric about x = 0. Each device of the INP half below has its twin at -x
# on the INN half, drawn mirrored (drain and source swap sides), and every wire of one half has
# its mirror image in the other. Rows from the top, with the x of the INP half's device centres:
#   row A, PMOS, gates up     MT 0 (tail, on the axis), M1 -2.2, MK1 -4.6
#   row B, PMOS, gates down   M3 -3.58, MIP1 -6.0
#   row C, NMOS, gates up     MR1 -1.0, M5 -3.58, MIN1 -6.0, MR3 -7.3
#   row D, NMOS, gates down   logic: MIN2 MQN1 MQN2 MCKN MBN2 MBN1 MIN4 MON
#   row E, PMOS, gates up     logic: MIP2 MQP1 MQP2 MCKP MBP2 MBP1 MIP4 MOP
# M3 stands under M1 so that the source of M3 and the drain of M1 (XN) are one straight strip,
# and M5 under M3 so that their gates (OUTP) are one straight strip. The gates of every P and N
# pair below each other meet in the channel between their rows in the same way.
# RIP stands at x = -10.3 and CIP beyond it at -25.79; the SR latch, output buffer and clock
# inverter sit in rows D and E under the core, the clock inverter's drain on the axis, so that
# CLKB runs down the axis to the tail, the reset devices and the kick devices alike.

set model_of {p sg13_lv_pmos n sg13_lv_nmos}

# name, type, w, l, row, x, mirrored, drain, gate, source
set devices {
    MT   p 0.5  0.5  A  0      0  TAIL  CLKB  VDD
    M1   p 16   1    A  -2.2   0  XN    GATEP TAIL
    M2   p 16   1    A  2.2    1  XP    GATEN TAIL
    MK1  p 16   1    A  -4.6   0  CLKB  GATEP CLKB
    MK2  p 16   1    A  4.6    1  CLKB  GATEN CLKB
    M3   p 4    1    B  -3.58  0  OUTN  OUTP  XN
    M4   p 4    1    B  3.58   1  OUTP  OUTN  XP
    MIP1 p 0.45 0.13 B  -6.0   0  RB    OUTN  VDD
    MIP3 p 0.45 0.13 B  6.0    1  SB    OUTP  VDD
    MR1  n 0.5  1    C  -1.0   0  XN    CLKB  VSS
    MR2  n 0.5  1    C  1.0    1  XP    CLKB  VSS
    M5   n 4    2    C  -3.58  0  OUTN  OUTP  VSS
    M6   n 4    2    C  3.58   1  OUTP  OUTN  VSS
    MIN1 n 0.3  0.13 C  -6.0   0  RB    OUTN  VSS
    MIN3 n 0.3  0.13 C  6.0    1  SB    OUTP  VSS
    MR3  n 0.3  0.13 C  -7.3   1  OUTN  CLKB  VSS
    MR4  n 0.3  0.13 C  7.3    0  OUTP  CLKB  VSS
    MIN2 n 0.3  0.13 D  -5.25  0  R     RB    VSS
    MQN1 n 0.3  0.13 D  -3.75  0  Q     R     VSS
    MQN2 n 0.3  0.13 D  -2.25  1  Q     QB    VSS
    MCKN n 1    0.13 D  0.255  0  CLKB  CLK   VSS
    MBN2 n 0.3  0.13 D  2.25   0  QB    Q     VSS
    MBN1 n 0.3  0.13 D  3.75   1  QB    S     VSS
    MIN4 n 0.3  0.13 D  5.25   1  S     SB    VSS
    MON  n 0.5  0.13 D  6.75   1  OUT   QB    VSS
    MIP2 p 0.45 0.13 E  -5.25  0  R     RB    VDD
    MQP1 p 0.6  0.13 E  -3.75  0  QM    R     VDD
    MQP2 p 0.6  0.13 E  -2.25  1  Q     QB    QM
    MCKP p 2    0.13 E  0.255  0  CLKB  CLK   VDD
    MBP2 p 0.6  0.13 E  2.25   0  QB    Q     QBM
    MBP1 p 0.6  0.13 E  3.75   1  QBM   S     VDD
    MIP4 p 0.45 0.13 E  5.25   1  S     SB    VDD
    MOP  p 1    0.13 E  6.75   1  OUT   QB    VDD
}

# ROWS AND CHANNELS (um)
# Rows A, C and E face their gates up, rows B and D down. Source and drain strips are carried on
# second metal into the channel on their side, gates into the other, and every net of a channel
# runs on third metal in one slot. Fourth metal joins a net's slots in different channels.
set pitch 0.6
set gatep_y 0
set top_a [expr {$gatep_y - 1.0}]
set bottom_a [expr {$top_a - 16}]
set slot_y(a1) [expr {$bottom_a - 0.5}]
set slot_y(a2) [expr {$slot_y(a1) - $pitch}]
set slot_y(tap1) [expr {$slot_y(a2) - 0.7}]
set slot_y(b1) [expr {$slot_y(tap1) - 0.7}]
set top_b [expr {$slot_y(b1) - 0.5}]
set slot_y(c1) [expr {$top_b - 4.85}]
set slot_y(c2) [expr {$slot_y(c1) - $pitch}]
set slot_y(c3) [expr {$slot_y(c2) - $pitch}]
set bottom_c [expr {$slot_y(c3) - 4.85}]
set slot_y(u1) [expr {$bottom_c - 0.5}]
set slot_y(u2) [expr {$slot_y(u1) - $pitch}]
set slot_y(tap3) [expr {$slot_y(u2) - 0.7}]
set slot_y(l1) [expr {$slot_y(tap3) - 0.7}]
set top_d [expr {$slot_y(l1) - 0.5}]
set slot_y(s1) [expr {$top_d - 1.85}]
set slot_y(s2) [expr {$slot_y(s1) - $pitch}]
set slot_y(s3) [expr {$slot_y(s2) - $pitch}]
set bottom_e [expr {$slot_y(s3) - 2.85}]
set slot_y(p1) [expr {$bottom_e - 0.5}]
set slot_y(p2) [expr {$slot_y(p1) - $pitch}]
set slot_y(tap5) [expr {$slot_y(p2) - 0.7}]
set slot_y(g0) $gatep_y

# row: aligned active edge, its side, channel of sources and drains, channel of gates
array set rows [list \
    A [list $bottom_a bottom 1 0] \
    B [list $top_b top 1 2] \
    C [list $bottom_c bottom 3 2] \
    D [list $top_d top 3 4] \
    E [list $bottom_e bottom 5 4]]

# slot of each net in each channel
array set slot_of {
    0,GATEP g0 0,GATEN g0
    1,CLKB a1 1,TAIL a2 1,XN a2 1,XP a2 1,VDD tap1 1,OUTN b1 1,OUTP b1 1,RB b1 1,SB b1
    2,OUTN c1 2,CLKB c2 2,OUTP c3
    3,OUTN u1 3,OUTP u1 3,XN u1 3,XP u1 3,RB u2 3,SB u2 3,VSS tap3
    3,R l1 3,Q l1 3,CLKB l1 3,QB l1 3,S l1 3,OUT l1
    4,RB s1 4,Q s1 4,S s1 4,R s2 4,QB s2 4,SB s3 4,CLK s3
    5,R p1 5,Q p1 5,CLKB p1 5,QB p1 5,S p1 5,OUT p1 5,QM p2 5,QBM p2 5,VDD tap5
}

# fourth-metal links: net, x, slots joined
set links {
    XN   -2.89  {a2 u1}
    XP   2.89   {a2 u1}
    OUTN -4.27  {b1 c1 u1}
    OUTP 4.27   {b1 c3 u1}
    RB   -6.255 {b1 u2 s1}
    SB   6.255  {b1 u2 s3}
    R    -5.505 {l1 s2 p1}
    Q    -1.995 {l1 s1 p1}
    QB   1.995  {l1 s2 p1}
    S    5.505  {l1 s1 p1}
    OUT  7.005  {l1 p1}
}
set supply_links {-7.9 7.9}         ;# VDD, tap1 to tap5
set tap_half 8.2                    ;# half length of the tap rows
set well_half 8.5

# PASSIVES
set resistor_x 10.3
set cap_x 25.79
set cap_tab_x 14.39                 ;# top plate's tab to GATEP
set cap_ground_x 13.29              ;# bottom plate to VSS
set cap_y [expr {$slot_y(tap3) + 12.5}]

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

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Cuts from first metal up to the given metal, with a pad on each metal between.
proc stack {x y top} {
    foreach level {1 2 3 4} {
        if {$level >= $top} { break }
        via via$level $x $y
        pad metal[expr {$level + 1}] $x $y
    }
}

# DEVICES
# Each device is generated once for each size and only its cell is kept. The prototype instance
# is deleted and the selection cleared, because gencell edits a selected instance instead of
# making a new one. The terminal labels of the cell give the strip and gate positions.
proc generate {device args} {
    global terminals
    set key [concat $device $args]
    if {[info exists terminals($key)]} { return $key }
    set before [cellname list allcells]
    eval magic::gencell sg13g2::$device prototype $args
    select cell prototype
    delete
    select clear
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0} { set generated $cell }
    }
    load $generated
    select top cell
    select area labels
    set positions {}
    foreach text [setlabel text] place [setlabel box] {
        dict set positions $text [lrange $place 0 1]
    }
    select clear
    load comparator
    set terminals($key) [list $generated $positions]
    return $key
}

proc place {key name x y mirrored} {
    global terminals
    set cell [lindex $terminals($key) 0]
    box 0 0 0 0
    if {$mirrored} {
        getcell $cell h child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
}

proc terminal {key label x y mirrored} {
    global terminals
    lassign [dict get [lindex $terminals($key) 1] $label] dx dy
    if {$mirrored} { set dx [expr {-$dx}] }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# TRACKS
# A hook carries a terminal on second metal into its slot. Slots named tap are first-metal tap
# rows; all others are third-metal tracks, which are drawn once every hook and link is known.
proc add_point {slot net x} {
    global track_points
    lappend track_points($slot,$net) $x
}

proc hook {x from slot net} {
    global slot_y
    set to $slot_y($slot)
    set beyond [expr {$to < $from ? -0.15 : 0.15}]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$to + $beyond}]
    if {[string match tap* $slot]} {
        via via1 $x $to
    } else {
        via via2 $x $to
        add_point $slot $net $x
    }
}

proc link {x slots net} {
    global slot_y
    set ys {}
    foreach slot $slots {
        lappend ys $slot_y($slot)
        if {[string match tap* $slot]} {
            stack $x $slot_y($slot) 4
        } else {
            via via3 $x $slot_y($slot)
            add_point $slot $net $x
        }
    }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

proc draw_tracks {} {
    global track_points slot_y
    foreach key [array names track_points] {
        lassign [split $key ,] slot net
        set xs $track_points($key)
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set extra [expr {max(0.15, (0.5 - ($right - $left)) / 2)}]
        set y $slot_y($slot)
        rect metal3 [expr {$left - $extra}] [expr {$y - 0.15}] [expr {$right + $extra}] [expr {$y + 0.15}]
    }
}

# CELL
load comparator -silent
box 0 0 0 0

# TRANSISTORS
foreach {name type w l row x mirrored drain gate source} $devices {
    lassign $rows($row) edge side pair_channel gate_channel
    set gate_up [expr {$side eq "bottom"}]
    set away [expr {$gate_up ? -1 : 1}]
    set narrow [expr {$w < 0.58 && $l < 0.42}]
    set key [generate [dict get $model_of $type] w $w l $l nf 1 topc $gate_up botc [expr {!$gate_up}] \
        viagate [expr {$narrow ? 0 : 100}]]
    lassign [dict get [lindex $terminals($key) 1] D] dx label_y
    set centre [expr {$side eq "bottom" ? $edge + $w / 2.0 : $edge - $w / 2.0}]
    set y [expr {$centre - $label_y}]
    place $key $name $x $y $mirrored

    foreach label {D S G} net [list $drain $source $gate] {
        lassign [terminal $key $label $x $y $mirrored] tx ty
        if {$label eq "G"} { set channel $gate_channel } else { set channel $pair_channel }

        # On a short device narrower than 0.58 um the generator's gate via comes too close to the
        # source and drain vias, so it is left out and placed on a first-metal tongue beyond the
        # gate contact. The source and drain metal is lengthened away from the gate to reach the
        # minimum area.
        if {$narrow && $label eq "G"} {
            set tongue [expr {$ty - $away * 0.6}]
            rect metal1 [expr {$tx - 0.13}] [expr {$ty - $away * 0.08}] [expr {$tx + 0.13}] $tongue
            set ty [expr {$ty - $away * 0.35}]
            via via1 $tx $ty
            rect metal2 [expr {$tx - 0.1}] [expr {$ty + $away * 0.15}] [expr {$tx + 0.1}] $ty
        } elseif {$narrow} {
            rect metal1 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty + $away * 0.3}]
        }

        # The tail's gate joins the CLKB link on the axis directly.
        if {$name eq "MT" && $label eq "G"} {
            set clock_start [list $tx $ty]
            continue
        }
        hook $tx $ty $slot_of($channel,$net) $net

        # The reset gates near the axis reach CLKB from below, across the OUTP track. Their
        # strips run on across the OUTN track as well, so that CLKB couples equally into both.
        if {$name in {MR1 MR2} && $label eq "G"} {
            rect metal2 [expr {$tx - 0.1}] $slot_y(c2) [expr {$tx + 0.1}] [expr {$slot_y(c1) + 0.45}]
        }
    }
}

# TAP ROWS
# The n-taps sit in the first and fifth channels inside the wells, the p-tap in the third.
foreach {tap diffusion contact} {tap1 nsd nsc tap3 psd psc tap5 nsd nsc} {
    set y $slot_y($tap)
    rect $diffusion -$tap_half [expr {$y - 0.2}] $tap_half [expr {$y + 0.2}]
    rect $contact [expr {0.3 - $tap_half}] [expr {$y - 0.1}] [expr {$tap_half - 0.3}] [expr {$y + 0.1}]
    rect metal1 -$tap_half [expr {$y - 0.15}] $tap_half [expr {$y + 0.15}]
}

# WELLS
rect nwell -$well_half [expr {$top_a + 0.5}] $well_half [expr {$top_b - 4.5}]
rect nwell -$well_half [expr {$bottom_e + 2.5}] $well_half [expr {$slot_y(tap5) - 0.5}]

# LINKS
# CLKB runs down the axis from the tail's gate to the clock inverter's drains.
# The tail's gate pad is too small for the second metal alone, so it is lengthened upwards.
lassign $clock_start clock_x clock_y
rect metal2 [expr {$clock_x - 0.14}] [expr {$clock_y - 0.145}] [expr {$clock_x + 0.14}] [expr {$clock_y + 0.4}]
via via2 $clock_x $clock_y
pad metal3 $clock_x $clock_y
via via3 $clock_x $clock_y
foreach slot {a1 c2 l1 p1} {
    via via3 $clock_x $slot_y($slot)
    add_point $slot CLKB $clock_x
}
rect metal4 [expr {$clock_x - 0.15}] [expr {$slot_y(p1) - 0.15}] [expr {$clock_x + 0.15}] [expr {$clock_y + 0.25}]

foreach {net x slots} $links {
    link $x $slots $net
}
foreach x $supply_links {
    link $x {tap1 tap5} VDD
}

# INPUT FILTERS
# Each side: the rhigh resistor with its top terminal on the GATEP slot, and the MIM capacitor
# beyond it. The top plate reaches the GATEP slot through a TopMetal1 tab, and the bottom plate
# goes down to the p-tap row through a stack of vias. The p-tap row's first metal runs on across the
# resistor's guard ring, which it ties to VSS.
set resistor [generate rhigh w 0.5 l 34 bar 0]
set capacitor [generate cap_cmim w 25.8 l 25.8]
lassign [dict get [lindex $terminals($resistor) 1] R1] dx resistor_top
foreach side {-1 1} input {INP INN} gate {GATEP GATEN} suffix {P N} {
    set rx [expr {$side * $resistor_x}]
    set ry [expr {$slot_y(g0) - $resistor_top}]
    place $resistor XRI$suffix $rx $ry 0
    foreach label {R1 R2} {
        lassign [terminal $resistor $label $rx $ry 0] tx ty
        rect metal2 [expr {$tx - 0.18}] [expr {$ty - 0.3}] [expr {$tx + 0.18}] [expr {$ty + 0.3}]
    }
    via via2 $rx $slot_y(g0)
    add_point g0 $gate $rx
    set input_y($input) [expr {$ry - $resistor_top}]

    set cx [expr {$side * $cap_x}]
    place $capacitor XCI$suffix $cx $cap_y 0

    set tab_x [expr {$side * $cap_tab_x}]
    set cut_y [expr {$slot_y(g0) - 1.2}]
    via via3 $tab_x $slot_y(g0)
    via via4 $tab_x $slot_y(g0)
    pad metal4 $tab_x $slot_y(g0)
    add_point g0 $gate $tab_x
    rect metal5 [expr {$tab_x - 0.31}] [expr {$cut_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$slot_y(g0) + 0.3}]
    via via5 $tab_x $cut_y 0.31
    rect metal6 [expr {$tab_x - 0.82}] [expr {$cap_y + 11.7}] [expr {$tab_x + 0.82}] [expr {$cut_y + 0.63}]

    set ground_x [expr {$side * $cap_ground_x}]
    stack $ground_x $slot_y(tap3) 5
    rect metal1 [expr {$side * $tap_half}] [expr {$slot_y(tap3) - 0.15}] [expr {$ground_x + $side * 0.15}] [expr {$slot_y(tap3) + 0.15}]
}

draw_tracks

# PORTS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}
port_label INP metal2 -$resistor_x $input_y(INP)
port_label INN metal2 $resistor_x $input_y(INN)
port_label CLK metal3 0.255 $slot_y(s3)
port_label OUT metal4 7.005 [expr {($slot_y(l1) + $slot_y(p1)) / 2}]
port_label VDD metal1 0 $slot_y(tap1)
port_label VSS metal1 0 $slot_y(tap3)

# OUTPUT
select top cell
puts "comparator: [box values] um"
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
