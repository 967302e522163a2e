# HOOP layout: drawing procedures shared by the cell scripts (rf_core.tcl, bbamp.tcl, bias.tcl).
# Each script sets its device tables (mos, resistors, capacitors), its channel tracks and its
# ports, sources this file, places its rows and wires each device to its tracks.
# Every shape is drawn by the kit's device generators or by the straps below; nothing here routes.

# Sizes of every unit from the script's tables: MOS {type finger-width fingers-a-unit length},
# resistors {type unit-width length}, capacitors {side}
proc sizes {mos resistors capacitors} {
    global size
    set size {}
    foreach {name type width fingers length units} $mos {
        dict set size $name [list $type [expr {double($width) / $fingers}] [expr {$fingers / $units}] $length]
    }
    foreach {name type ohms width units} $resistors {
        # sheet, end and width growth as the kit's symbols compute them (ohm/sq, ohm um, um)
        lassign [dict get {rppd {260.0 70.0 0.006} rsil {7.0 9.0 0.01}} $type] sheet ends grow
        set unit_width [expr {double($width) / $units}]
        set resistor_length [expr {round(($ohms - $ends / $width) * ($width + $grow) / $sheet * 100) / 100.0}]
        dict set size $name [list $type $unit_width $resistor_length]
    }
    foreach {name picofarads} $capacitors {
        dict set size $name [expr {round(sqrt($picofarads * 1000 / 1.5) * 100) / 100.0}]
    }
}

# Units and dummies take their device's size; a script's alias dict names the device of a
# dummy that doesn't follow the D<device>_<n> rule
proc base {name} {
    global alias
    set name [regsub {_[0-9]+$} $name ""]
    if {[info exists alias] && [dict exists $alias $name]} {
        return [dict get $alias $name]
    }
    return $name
}

# Drawing helpers, in microns
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {name generator x y parameters} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    return [instance list abutment $name]
}

proc center {name} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Long-channel devices take shorter source and drain vias, because at full
# length their Metal2 ends within 0.21 um of the joined gate bars (M2.b).
# Under 1 um of width they take shorter ones still.
proc coverage {length {width 1}} {
    if {$length <= 0.3} {
        return 100
    }
    return [expr {$width < 1 ? 60 : 90}]
}

# Each strap records its net and height, and the channel track is drawn
# over the span of its straps at the end.
proc track_span {net y1 y2} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        dict set span $net [list $y1 $y2]
    }
}

# Metal3 strap from x to the net's track, dropped onto it through Via3
proc strap {net x y1 y2} {
    global track_x
    lassign [dict get $track_x $net] left right
    if {$x < $left} {
        rect metal3 $x $y1 $right $y2
    } else {
        rect metal3 $left $y1 $x $y2
    }
    rect via3 [expr {$left + 0.1}] $y1 [expr {$right - 0.1}] $y2
    track_span $net $y1 $y2
}

# Metal1 pad with Via1 and Via2 up to Metal3
proc stack {x y1 y2} {
    rect metal1 [expr {$x - 0.3}] [expr {$y1 - 0.05}] [expr {$x + 0.3}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x - 0.3}] [expr {$y1 - 0.05}] [expr {$x + 0.3}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect via2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# Guard ring to its supply, through a stack just below the ring
proc tie {name net} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    set x [expr {$x2 - 0.6}]
    set y [expr {$y1 - 0.55}]
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y
    stack $x [expr {$y - 0.15}] [expr {$y + 0.15}]
    strap $net [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# MOS unit: source and drain straps on Metal3 over the fingers, gate straps
# over the generator's gate bars, guard ring to its supply.
# levels: {net parity} from the bottom of the fingers up; parity 0 takes the
# strips D0, D2 ..., 1 takes S1, S3 ...; an empty net leaves the level free.
proc mos {name levels gate gate_sides body} {
    global size
    lassign [dict get $size [base $name]] type width fingers length
    lassign [center $name] cx cy
    set pitch [expr {$length + 0.38}]
    set reach [expr {[coverage $length $width] / 100.0 * ($width / 2.0 - 0.07) - 0.125}]
    set count [llength $levels]
    set step [expr {(2 * $reach + 0.25) / $count}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]
    set index 0
    foreach level $levels {
        lassign $level net parity
        set y1 [expr {$cy - $reach + $index * $step}]
        set y2 [expr {$y1 + $step - 0.25}]
        incr index
        if {$net eq ""} continue
        for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
            set x [expr {$first + $strip * $pitch}]
            rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
        strap $net [expr {$first + $parity * $pitch - 0.15}] $y1 $y2
    }
    set bar [expr {$width / 2.0 + 0.12}]
    foreach side $gate_sides {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set inner [expr {$cy + $sign * $bar}]
        set outer [expr {$cy + $sign * ($bar + 0.2)}]
        rect via2 [expr {$first + 0.1}] $inner [expr {$first + $fingers * $pitch - 0.1}] $outer
        strap $gate $first $inner [expr {$cy + $sign * ($bar + 0.3)}]
    }
    tie $name $body
}

# One-finger unit with its source at the body's net: the source strip joined to the guard
# ring on Metal1 and the drain taken up at its middle, so that a finger too narrow for two
# levels (1 um and less) needs one strap. The gate bars and the strips get Metal2 pads, because
# a short gate's bar and a narrow finger's strips alone are under the minimum area (M2.d).
proc one_finger {name drain gate gate_sides body} {
    global size
    lassign [dict get $size [base $name]] type width fingers length
    lassign [center $name] cx cy
    lassign [instance list abutment $name] x1 y1 x2 y2
    set pitch [expr {$length + 0.38}]
    set half [expr {$width / 2.0 - 0.07}]
    rect metal1 [expr {$cx + $pitch / 2.0}] [expr {$cy - $half}] $x2 [expr {$cy + $half}]
    foreach sign {1 -1} {
        rect metal2 [expr {$cx - 0.4}] [expr {$cy + $sign * ($width / 2.0 + 0.12)}] \
            [expr {$cx + 0.4}] [expr {$cy + $sign * ($width / 2.0 + 0.32)}]
    }
    set x [expr {$cx - $pitch / 2.0}]
    rect metal2 [expr {$x - 0.4}] [expr {$cy - 0.15}] [expr {$x + 0.1}] [expr {$cy + 0.15}]
    rect metal2 [expr {$x + $pitch - 0.1}] [expr {$cy - 0.15}] [expr {$x + $pitch + 0.4}] [expr {$cy + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]
    strap $drain [expr {$x - 0.15}] [expr {$cy - 0.15}] [expr {$cy + 0.15}]
    mos $name {{}} $gate $gate_sides $body
}

# Dummy MOS unit: the lower half of every strip and the gate bars joined on
# Metal2, down to the guard ring's supply
proc dummy {name body} {
    global size
    lassign [dict get $size [base $name]] type width fingers length
    lassign [center $name] cx cy
    lassign [instance list abutment $name] x1 y1 x2 y2
    set pitch [expr {$length + 0.38}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]
    set y [expr {$y1 - 0.55}]
    set last [expr {$first + $fingers * $pitch}]
    rect metal2 [expr {$first - 0.1}] [expr {$y - 0.2}] [expr {$last + 0.1}] $cy
    rect via2 [expr {$first}] [expr {$y - 0.15}] [expr {$last}] [expr {$y + 0.15}]
    strap $body [expr {$first - 0.15}] [expr {$y - 0.19}] [expr {$y + 0.19}]
    tie $name $body
}

# Resistor unit: each head strapped at its own height, or dropped lower on Metal2
proc resistor {name top bottom {top_drop 0} {bottom_drop 0}} {
    global size
    lassign [dict get $size [base $name]] type width length
    lassign [center $name] cx cy
    set head [expr {$length / 2.0 + 0.24}]
    foreach {net sign drop} [list $top 1 $top_drop $bottom -1 $bottom_drop] {
        set y [expr {$cy + $sign * ($head + $drop)}]
        if {$drop > 0} {
            rect metal2 [expr {$cx - 0.2}] [expr {$cy + $sign * $head}] [expr {$cx + 0.2}] [expr {$y + $sign * 0.25}]
            rect via2 [expr {$cx - 0.2}] [expr {$y - 0.1}] [expr {$cx + 0.2}] [expr {$y + 0.1}]
            set left [expr {$cx - 0.3}]
        } else {
            rect via2 [expr {$cx - $width / 2.0 + 0.12}] [expr {$y - 0.1}] [expr {$cx + $width / 2.0 - 0.12}] [expr {$y + 0.1}]
            set left [expr {$cx - $width / 2.0 + 0.02}]
        }
        strap $net $left [expr {$y - 0.15}] [expr {$y + 0.15}]
    }
}

# Units of an rsil array in series. ends holds {far near} for each device of the array. Its units
# are joined from the one farthest from the channel, whose top head goes to far, to the nearest,
# whose free head goes to near. The other units are dummies with both heads shorted to the ring,
# which is tied to body. Far ends share level 0 above the ring, so they must be one net, and the
# n-th device takes level n on both sides.
proc chains {name ends body} {
    global arrays track_x
    lassign [parameters $name] type values
    # the generator's rsil spacing and head contact
    set pitch [expr {[dict get $values w] + 0.18}]
    set head [expr {[dict get $values l] / 2.0 + 0.2}]
    set order [dict get $arrays $name]
    lassign [instance list abutment $name] x1 y1 x2 y2
    lassign [center $name] cx cy
    set leftward [expr {[lindex [dict get $track_x [lindex [dict values $ends] 0 0]] 0] < $cx}]
    set positions {}
    foreach device $order {
        lappend positions [expr {$cx + ([llength $positions] - ([llength $order] - 1) / 2.0) * $pitch}]
    }

    foreach device $order x $positions {
        if {![dict exists $ends $device]} {
            rect metal1 [expr {$x - 0.3}] [expr {$cy + $head}] [expr {$x + 0.3}] $y2
            rect metal1 [expr {$x - 0.3}] [expr {$cy - $head}] [expr {$x + 0.3}] $y1
        }
    }

    set level 0
    dict for {device nets} $ends {
        lassign $nets far near
        set units {}
        foreach one $order x $positions {
            if {$one eq $device} {
                lappend units $x
            }
        }
        if {$leftward} {
            set units [lreverse $units]
        }
        lead $far [lindex $units 0] [expr {$cy + $head}] [chain_height $y1 $y2 1 0] $leftward
        incr level
        set side 1
        foreach x [lrange $units 0 end-1] next [lrange $units 1 end] {
            set side [expr {-$side}]
            set y [chain_height $y1 $y2 $side $level]
            riser $x [expr {$cy + $side * $head}] $y
            riser $next [expr {$cy + $side * $head}] $y
            rect metal3 [expr {min($x, $next) - 0.3}] [expr {$y - 0.15}] [expr {max($x, $next) + 0.3}] [expr {$y + 0.15}]
        }
        set side [expr {-$side}]
        lead $near [lindex $units end] [expr {$cy + $side * $head}] [chain_height $y1 $y2 $side $level] $leftward
    }

    # Ring to body through a stack right of its top corner, above every chain's level and
    # clear of the units' risers
    set x [expr {$x2 + 0.6}]
    set y [chain_height $y1 $y2 1 [expr {$level + 1}]]
    rect metal1 [expr {$x2 - 0.08}] $y2 [expr {$x + 0.3}] [expr {$y + 0.2}]
    stack $x [expr {$y - 0.15}] [expr {$y + 0.15}]
    strap $body [expr {$leftward ? $x + 0.35 : $x - 0.35}] [expr {$y - 0.19}] [expr {$y + 0.19}]
}

# Height of a chain's level above (side 1) or below (side -1) the ring
proc chain_height {y1 y2 side level} {
    return [expr {($side > 0 ? $y2 : $y1) + $side * (0.5 + 0.7 * $level)}]
}

# Metal2 from a resistor head to a strap's height, with Via2 at its end
proc riser {x from to} {
    set sign [expr {$to > $from ? 1 : -1}]
    rect metal2 [expr {$x - 0.2}] $from [expr {$x + 0.2}] [expr {$to + $sign * 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$to - 0.1}] [expr {$x + 0.2}] [expr {$to + 0.1}]
}

# Head of an array unit up to height y and over to its net's track
proc lead {net x from y leftward} {
    riser $x $from $y
    strap $net [expr {$leftward ? $x + 0.3 : $x - 0.3}] [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# Capacitor: top plate on a TopMetal1 strip, bottom plate on a Metal5 strip,
# each dropped to its Metal4 track
proc capacitor {name top bottom} {
    global track_x
    lassign [instance list abutment $name] x1 y1 x2 y2
    lassign [center $name] cx cy
    set quarter [expr {($y2 - $y1) / 4.0}]
    foreach {net layer edge y half} [list $top metal6 $cx [expr {$cy + $quarter}] 1.0 \
                                          $bottom metal5 $x2 [expr {$cy - $quarter}] 0.5] {
        lassign [dict get $track_x $net] left right
        set middle [expr {($left + $right) / 2.0}]
        if {$middle < $cx} {
            set edge [expr {$layer eq "metal5" ? $x1 : $cx}]
            set end [expr {$middle - 1.0}]
        } else {
            set end [expr {$middle + 1.0}]
        }
        rect $layer $edge [expr {$y - $half}] $end [expr {$y + $half}]
        if {$layer eq "metal6"} {
            rect metal5 [expr {$middle - 0.6}] [expr {$y - 0.6}] [expr {$middle + 0.6}] [expr {$y + 0.6}]
            rect via5 [expr {$middle - 0.45}] [expr {$y - 0.45}] [expr {$middle + 0.45}] [expr {$y + 0.45}]
        }
        rect via4 [expr {$left + 0.1}] [expr {$y - 0.4}] [expr {$right - 0.1}] [expr {$y + 0.4}]
        track_span $net [expr {$y - 0.5}] [expr {$y + 0.5}]
    }
}

# Generator and parameters of a unit (a dummy is named D<device>_<n>). A script's arrays dict
# names rsil arrays, each a list of its units' devices from left to right: the generator draws
# them in one guard ring, each unit its device's length over the units it has there. No rppd
# array: the generator's ring merges with an rppd's pSD, and extblock.py's EXTBlock would cover it.
proc parameters {name} {
    global size arrays
    if {[info exists arrays] && [dict exists $arrays $name]} {
        set order [dict get $arrays $name]
        foreach device $order {
            if {[dict exists $size $device]} break
        }
        lassign [dict get $size $device] type width length
        set unit [expr {round($length / [llength [lsearch -all -exact $order $device]] * 100) / 100.0}]
        # The generator's 0.48 um from the units to the ring leaves Magic's EXTBlock 0.2 um
        # from the ring's pSD, where EXTB.c asks 0.31, so arrays take 0.65 um.
        return [list $type [list w $width l $unit nx [llength $order] bar 0 guard 1 \
            res_diff_spacing 0.65 end_spacing 0.65]]
    }
    set entry [dict get $size [base $name]]
    if {[lindex $entry 0] in {nmos pmos}} {
        lassign $entry type width fingers length
        set coverage [coverage $length $width]
        return [list sg13_lv_$type [list w $width l $length nf $fingers guard 1 conn_gates 1 topc 1 botc 1 \
            viasrc $coverage viadrn $coverage]]
    }
    lassign $entry type width length
    return [list $type [list w $width l $length bar 0 guard 0]]
}


# Device rows from the bottom up, each row left to right with gap (um) between units; sets
# row_bottom (the y of each row's first unit) and returns the column's right edge and top
proc place_rows {rows row_gap {gap 2.5}} {
    global row_bottom
    set y 0.0
    set right 0.0
    foreach row $rows {
        set x 0.0
        set height 0.0
        foreach name $row {
            lassign [parameters $name] generator values
            lassign [place $name $generator $x $y $values] x1 y1 x2 y2
            set x [expr {$x2 + $gap}]
            set height [expr {max($height, $y2 - $y1)}]
            set right [expr {max($right, $x2)}]
        }
        dict set row_bottom [lindex $row 0] $y
        set y [expr {$y + $height + 2 * $row_gap}]
    }
    return [list $right $y]
}

# Channel tracks on Metal4 from x to the right, with their widths; returns the channel's right edge
proc channel {x tracks track_gap} {
    global track_x
    foreach {net width} $tracks {
        dict set track_x $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $track_gap}]
    }
    return $x
}

# Tracks over the span of their straps, each labelled, the ports made ports
proc tracks_and_labels {ports} {
    global span track_x
    dict for {net extent} $span {
        lassign [dict get $track_x $net] left right
        lassign $extent low high
        rect metal4 $left [expr {$low - 0.2}] $right [expr {$high + 0.2}]
        set middle [snap [expr {($left + $right) / 2.0}]]
        set height [snap [expr {($low + $high) / 2.0}]]
        box values $middle $height $middle $height
        label $net c metal4
        if {$net in $ports} {
            port make
        }
    }
}
