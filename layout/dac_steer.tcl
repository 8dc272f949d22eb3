# PLACEMENT
# One slice a bit, in the order of the array's bit buses from left to right: Y0 .. Y6, then YH.
# Slices stand 3 um apart. Each holds, at these x from its centre:
#   row S, NMOS, gates down   steering pair, MSIk at -0.58 and MSDk at +0.58, sources inwards
#   row N, NMOS, gates down   MINk at +1.05, its drain under the gate of MSDk
#   row P, PMOS, gates up     MIPk at +1.02, its gate over the gate of MINk
# In the half slice DONE drives the steering pair the other way round, so MSDH takes the place of
# MSI and MSIH that of MSD. The Y pins at the top are 1 um apart, as the array's buses are, and
# the buses can run straight down onto them.

set slices {Y0 Y1 Y2 Y3 Y4 Y5 Y6 YH}
set slice_pitch 3.0
set bus_pitch 1.0

# per slice: name, type, w, l, row, x, mirrored, drain, gate, source; k is the bit
set slice_devices {
    MSIk  n 0.3  0.13 S -0.58 0 IIN  Bk  Yk
    MSDk  n 0.3  0.13 S 0.58  1 DUMP BNk Yk
    MINk  n 0.15 0.5  N 1.05  0 BNk  Bk  VSS
    MIPk  p 0.3  0.5  P 1.02  0 BNk  Bk  VDD
}
set half_devices {
    MSDH  n 0.3  0.13 S -0.58 0 DUMP DONE  YH
    MSIH  n 0.3  0.13 S 0.58  1 IIN  DONEN YH
    MINH  n 0.15 0.5  N 1.05  0 DONEN DONE VSS
    MIPH  p 0.3  0.5  P 1.02  0 DONEN DONE VDD
}

# ROWS AND SLOTS (um from the top edge)
# Row S faces its sources and drains up to the Y, DUMP and IIN tracks, and its gates down. The
# inverter's output (BNk) runs straight from the drain of MINk up to the gate of MSDk, and back
# from the drain of MIPk on fourth metal. Bk reaches the inverter on the track between rows N and P.
array set slot_y {
    y3 -0.5 y2 -1.1 y1 -1.7 dump -2.3 iin -2.9
    tap1 -5.1 bn -5.7 b -7.6 bp -9.6 tap3 -10.3
}
# row: S/D label y, gate side
array set rows {S {-3.55 down} N {-6.5 down} P {-8.8 up}}
# Y tracks share a level where their spans do not overlap.
array set y_level {Y0 y1 Y3 y1 Y4 y1 YH y1 Y1 y2 Y5 y2 Y2 y3 Y6 y3}
set cell_bottom -10.8
set well_top -8.1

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

proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# DEVICES
# Each size is generated once and only its cell is kept; the prototype instance is deleted and
# the selection cleared, because gencell edits a selected instance instead of making a new one.
# The terminal labels of the cell give the strip and gate positions.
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
    load dac_steer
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
proc add_point {slot net x} {
    global track_points
    lappend track_points($slot,$net) $x
}

# Second metal from a terminal to its slot, with the cut onto the track or tap there.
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
load dac_steer -silent
box 0 0 0 0
set model_of {p sg13_lv_pmos n sg13_lv_nmos}
set last_x [expr {($slice_pitch * ([llength $slices] - 1))}]
set pins_x [expr {($last_x - $bus_pitch * ([llength $slices] - 1)) / 2}]

foreach bus $slices {
    set index [lsearch $slices $bus]
    set centre [expr {$index * $slice_pitch}]
    if {$bus eq "YH"} {
        set devices $half_devices
    } else {
        set bit [string index $bus 1]
        set devices [string map [list k $bit] $slice_devices]
    }

    foreach {name type w l row dx mirrored drain gate source} $devices {
        lassign $rows($row) label_y gate_side
        set gate_up [expr {$gate_side eq "up"}]
        set small [expr {$w < 0.45}]
        set key [generate [dict get $model_of $type] w $w l $l nf 1 topc $gate_up botc [expr {!$gate_up}] \
            viagate 0 polycov [expr {$l < 0.42 ? 100 : 50}]]
        lassign [dict get [lindex $terminals($key) 1] D] unused cell_label_y
        set x [expr {$centre + $dx}]
        set y [expr {$label_y - $cell_label_y}]
        place $key $name $x $y $mirrored

        foreach label {D S G} net [list $drain $source $gate] {
            lassign [terminal $key $label $x $y $mirrored] tx ty
            set away [expr {$gate_up ? -1 : 1}]

            # Below 0.58 um of width the generator's gate contact comes too close to the source
            # and drain metal. Its via is left out and placed on a first-metal tongue beyond the
            # gate contact, and on the long gates the contact is narrowed to half. Source and
            # drain metal under 0.45 um is lengthened away from the gate to reach the minimum area.
            if {$label eq "G"} {
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - $away * 0.08}] \
                    [expr {$tx + 0.13}] [expr {$ty - $away * 0.6}]
                set ty [expr {$ty - $away * 0.35}]
                via via1 $tx $ty
                rect metal2 [expr {$tx - 0.1}] [expr {$ty + $away * 0.15}] [expr {$tx + 0.1}] $ty
            } elseif {$small} {
                rect metal1 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty + $away * 0.3}]
            }

            set terminal_of($name,$label) [list $tx $ty]
            switch -glob -- "$row,$label,$net" {
                S,G,* {}
                S,*,Y* { hook $tx $ty $y_level($net) $net }
                S,*,IIN { hook $tx $ty iin IIN }
                S,*,DUMP { hook $tx $ty dump DUMP }
                N,D,* {}
                N,S,* { hook $tx $ty tap1 VSS }
                *,G,* { hook $tx $ty b $net }
                P,S,* { hook $tx $ty tap3 VDD }
                P,D,* { hook $tx $ty bp $net }
            }
        }
    }

    # ROUTES OF THE SLICE
    # The gate that the input drives runs down to the input's track, the other one down to the
    # inverter's drain, which also meets the fourth-metal return from MIPk.
    lassign [lrange $devices 0 9] first_name
    lassign [lrange $devices 10 19] second_name
    lassign [lrange $devices 20 29] inverter_n
    lassign [lrange $devices 30 39] inverter_p
    set input [lindex $devices 8]
    lassign $terminal_of($first_name,G) gx gy
    hook $gx $gy b $input
    lassign $terminal_of($second_name,G) ox oy
    lassign $terminal_of($inverter_n,D) nx ny
    rect metal2 [expr {$ox - 0.1}] $oy [expr {$ox + 0.1}] $ny
    lassign $terminal_of($inverter_p,D) px py
    via via2 $ox $slot_y(bn)
    pad metal3 $ox $slot_y(bn)
    via via3 $ox $slot_y(bn)
    via via3 $px $slot_y(bp)
    rect metal4 [expr {$px - 0.15}] [expr {$slot_y(bp) - 0.15}] [expr {$px + 0.15}] [expr {$slot_y(bn) + 0.25}]

    # Y pin, on fourth metal from the top edge to the slice's track.
    set pin_x [expr {$pins_x + $index * $bus_pitch}]
    set level $y_level($bus)
    via via3 $pin_x $slot_y($level)
    add_point $level $bus $pin_x
    rect metal4 [expr {$pin_x - 0.15}] [expr {$slot_y($level) - 0.15}] [expr {$pin_x + 0.15}] 0
    set pin($bus) $pin_x
    set input_of($bus) [list $input $gx]
}

draw_tracks

# TAP ROWS AND WELL
set left -1.6
set right [expr {$last_x + 2.2}]
foreach {tap diffusion contact} {tap1 psd psc tap3 nsd nsc} {
    set y $slot_y($tap)
    rect $diffusion $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect $contact [expr {$left + 0.3}] [expr {$y - 0.1}] [expr {$right - 0.3}] [expr {$y + 0.1}]
    rect metal1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
rect nwell [expr {$left - 0.3}] $well_top [expr {$right + 0.3}] $cell_bottom

# PORTS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name center $layer
    port make
}
port_label IIN metal3 [expr {-0.8}] $slot_y(iin)
port_label DUMP metal3 [expr {0.8}] $slot_y(dump)
foreach bus $slices {
    port_label $bus metal4 $pin($bus) -0.2
    lassign $input_of($bus) input x
    port_label $input metal3 $x $slot_y(b)
}
port_label VDD metal1 0 $slot_y(tap3)
port_label VSS metal1 0 $slot_y(tap1)

# OUTPUT
select top cell
puts "dac_steer: [box values] um"
file mkdir build/gds
gds write build/gds/dac_steer.gds
quit -noprompt
