proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A contact with its metals carried 0.06 um past it, vertically only on via1 where columns are close.
proc via {layer x1 y1 x2 y2} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} viali {locali metal1}}
    set side [expr {$layer eq "via1" ? 0.0 : 0.06}]
    foreach metal $metals($layer) { rect $metal [expr {$x1 - $side}] [expr {$y1 - 0.06}] [expr {$x2 + $side}] [expr {$y2 + 0.06}] }
    rect $layer $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

proc netlabel {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# Read a generated cell back from its .mag file: rectangles by layer in um, with FIXED_BBOX.
proc read_mag {def} {
    set file [open $def.mag r]
    set layer ""
    set shapes [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set shapes fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    return $shapes
}

# Size of a device before it is placed, from a copy placed aside and deleted.
proc device_size {gen params} {
    set shapes [device_shapes probe $gen -500 -500 $params]
    select cell probe
    delete
    lassign [lindex [dict get $shapes fixed] 0] a b c d
    return [list [expr {$c - $a}] [expr {$d - $b}]]
}

# Place a kit device with its FIXED_BBOX lower left at x y; return its shapes in absolute um.
proc device_shapes {inst gen x y params} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    eval magic::gencell sky130::$gen $inst $params
    set def [instance list celldef $inst]
    writeall force $def
    set shapes [read_mag $def]
    set fixed [dict get $shapes fixed]
    set dx [expr {[grid $x] - [lindex $fixed 0]}]
    set dy [expr {[grid $y] - [lindex $fixed 1]}]
    set placed [dict create]
    dict for {layer rects} $shapes {
        if {$layer eq "fixed"} { set rects [list $rects] }
        foreach r $rects {
            lassign $r a b c d
            dict lappend placed $layer [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    return $placed
}

# A placed device's rectangles on any of the layers given.
proc shapes_on {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} { set found [concat $found [dict get $shapes $layer]] }
    }
    return $found
}

# MOS: columns of source and drain metal, gate pads above them, guard ring strip below.
array set dev {}
proc mos {inst gen x y params} {
    global dev
    set shapes [device_shapes $inst $gen $x $y $params]
    set metal [shapes_on $shapes {metal1 viali}]
    set tall {}
    foreach r $metal {
        if {[lindex $r 3] - [lindex $r 1] > 1.0} { lappend tall $r }
    }
    set tall [lsort -real -index 0 $tall]
    set columns {}
    foreach r $tall {
        lassign $r a b c d
        if {[llength $columns] && $a <= [lindex $columns end 2] + 0.05} {
            lassign [lindex $columns end] pa pb pc pd
            lset columns end [list [expr {min($pa, $a)}] [expr {min($pb, $b)}] [expr {max($pc, $c)}] [expr {max($pd, $d)}]]
        } else {
            lappend columns $r
        }
    }
    # caps of each column, which are short rectangles within its width
    set k 0
    foreach col $columns {
        lassign $col ca cb cc cd
        foreach r $metal {
            lassign $r a b c d
            if {$a >= $ca - 0.01 && $c <= $cc + 0.01 && $d >= $cb - 0.1 && $b <= $cd + 0.1} {
                set cb [expr {min($cb, $b)}]; set cd [expr {max($cd, $d)}]
            }
        }
        lset columns $k [list $ca $cb $cc $cd]
        incr k
    }
    record_mos $inst $shapes $metal $columns
}

# The metal outside a MOS's columns sorted into its gate pads above them, and its guard ring and
# any foot below them, by the device's lower edge; each stored in dev for the routing.
proc record_mos {inst shapes metal columns} {
    global dev
    set top [tcl::mathfunc::max {*}[lmap col $columns { lindex $col 3 }]]
    set bottom [tcl::mathfunc::min {*}[lmap col $columns { lindex $col 1 }]]
    # Short gates get their contacts on alternate ends even with botc 0, so pads below are gates too.
    set floor [expr {[lindex [dict get $shapes fixed] 0 1] + 0.3}]
    set gate_low 1e9; set gate_high -1e9; set ring_low 1e9; set ring_high -1e9
    set foot_low 1e9; set foot_high -1e9
    foreach r $metal {
        lassign $r a b c d
        if {$b > $top + 0.01} { set gate_low [expr {min($gate_low, $b)}]; set gate_high [expr {max($gate_high, $d)}] }
        if {$d < $bottom - 0.01 && $b <= $floor} { set ring_low [expr {min($ring_low, $b)}]; set ring_high [expr {max($ring_high, $d)}] }
        if {$d < $bottom - 0.01 && $b > $floor} { set foot_low [expr {min($foot_low, $b)}]; set foot_high [expr {max($foot_high, $d)}] }
    }
    set dev($inst,foot) [expr {$foot_low < 1e8 ? [list $foot_low $foot_high] : {}}]
    set dev($inst,bbox) [lindex [dict get $shapes fixed] 0]
    set dev($inst,cols) $columns
    set dev($inst,gate) [list $gate_low $gate_high]
    set dev($inst,ring) [list $ring_low $ring_high]
    set dev($inst,top) $top
    set dev($inst,bottom) $bottom
}

# Resistor: top and bottom terminal pads, guard ring strip below.
proc resistor {inst gen x y params} {
    global dev
    set shapes [device_shapes $inst $gen $x $y $params]
    set fixed [lindex [dict get $shapes fixed] 0]
    set middle [expr {([lindex $fixed 1] + [lindex $fixed 3]) / 2.0}]
    set metal [shapes_on $shapes {metal1 viali}]
    set upper {}; set lower {}; set ring {}
    foreach r $metal {
        lassign $r a b c d
        if {$d <= [lindex $fixed 1] + 0.3} {
            lappend ring $r
        } elseif {$b > $middle} {
            lappend upper $r
        } else {
            lappend lower $r
        }
    }
    set dev($inst,bbox) $fixed
    set dev($inst,plus) [bounds $upper]
    set dev($inst,minus) [bounds $lower]
    set dev($inst,ring) [bounds $ring]
}

# MIM: bottom plate on metal3, capacitor area, top plate on metal4.
# The plate reaches past FIXED_BBOX on the right, where the generator brings it up to metal4.
proc mim {inst x y side} {
    global dev
    set shapes [device_shapes $inst sky130_fd_pr__cap_mim_m3_1 $x $y [list w $side l $side]]
    set dev($inst,m3) [bounds [concat [dict get $shapes metal3] [dict get $shapes via3]]]
    set dev($inst,bbox) $dev($inst,m3)
    set dev($inst,top) [bounds [dict get $shapes mimcapcontact]]
}

proc mim_size {side} {
    set shapes [device_shapes probe sky130_fd_pr__cap_mim_m3_1 -500 -500 [list w $side l $side]]
    select cell probe
    delete
    lassign [bounds [concat [dict get $shapes metal3] [dict get $shapes via3]]] a b c d
    return [list [expr {$c - $a}] [expr {$d - $b}]]
}

# A row of MIM units: bottom plates joined on metal3 below them, top plates on a metal4 bar above.
proc mim_row {name count side x y} {
    global dev
    lassign [mim_size $side] w h
    for {set k 0} {$k < $count} {incr k} {
        mim $name$k [expr {$x + $k * ($w + 2.0)}] $y $side
    }
    set last [expr {$count - 1}]
    set x1 [lindex $dev(${name}0,m3) 0]
    set x2 [lindex $dev($name$last,m3) 2]
    rect metal3 $x1 [expr {$y - 1.5}] $x2 [expr {$y + 0.5}]
    set y_top [lindex $dev(${name}0,m3) 3]
    for {set k 0} {$k < $count} {incr k} {
        lassign $dev($name$k,top) a b c d
        rect metal4 $a [expr {$d - 1.0}] $c [expr {$y_top + 1.5}]
    }
    rect metal4 [lindex $dev(${name}0,top) 0] [expr {$y_top + 0.5}] [lindex $dev($name$last,top) 2] [expr {$y_top + 1.5}]
    set dev($name,bottom) [list $x1 [expr {$y - 1.5}] $x2 [expr {$y + 0.5}]]
    set dev($name,bar) [list [lindex $dev(${name}0,top) 0] [expr {$y_top + 0.5}] [lindex $dev($name$last,top) 2] [expr {$y_top + 1.5}]]
}

# Via stacks centred on x y, from the named top layer down to metal1 or to the metal named.
proc stack {from x y {to metal1}} {
    set layers {via3 via2 via1}
    set start [lsearch {metal4 metal3 metal2} $from]
    set stop [lsearch {metal3 metal2 metal1} $to]
    foreach layer [lrange $layers $start $stop] {
        via $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# A MIM's top plate taken up over the capacitor's top edge on metal4 and across to a riser at x_riser,
# stacked down there to the metal named; returns the height of the stack.
proc top_tab {cap x_riser {to metal1}} {
    global dev
    set d [lindex $dev($cap,m3) 3]
    lassign $dev($cap,top) e f g h
    set x_tab [expr {($e + $g) / 2.0}]
    rect metal4 [expr {$x_tab - 0.5}] [expr {$h - 1.0}] [expr {$x_tab + 0.5}] [expr {$d + 1.5}]
    rect metal4 [expr {$x_tab - 0.5}] [expr {$d + 0.5}] [expr {$x_riser + 0.5}] [expr {$d + 1.5}]
    stack metal4 $x_riser [expr {$d + 1.0}] $to
    return [expr {$d + 1.0}]
}

proc bounds {rects} {
    set a 1e9; set b 1e9; set c -1e9; set d -1e9
    foreach r $rects {
        set a [expr {min($a, [lindex $r 0])}]; set b [expr {min($b, [lindex $r 1])}]
        set c [expr {max($c, [lindex $r 2])}]; set d [expr {max($d, [lindex $r 3])}]
    }
    return [list $a $b $c $d]
}

proc center_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }

# Via1 across a column between y1 and y2.
proc column_via {col y1 y2} {
    set x [center_x $col]
    via via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# Horizontal m2 strap from x1 to x2, joined to the listed columns.
proc strap {x1 x2 y1 y2 columns} {
    rect metal2 $x1 $y1 $x2 $y2
    foreach col $columns { column_via $col [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] }
}

# Shorted dummy: one m1 sheet over its columns, gate pads and ring strip.
proc short_device {inst} {
    global dev
    set cols $dev($inst,cols)
    rect metal1 [lindex $cols 0 0] [lindex $dev($inst,ring) 0] [lindex $cols end 2] [lindex $dev($inst,gate) 1]
}

# Gate line over the pads above the fingers, and below them too with a link round the left end.
proc gate_bar {first last} {
    global dev
    set x1 [lindex $dev($first,cols) 0 0]
    set x2 [lindex $dev($last,cols) end 2]
    lassign $dev($first,gate) y1 y2
    rect metal1 $x1 $y1 $x2 $y2
    if {[llength $dev($first,foot)]} {
        lassign $dev($first,foot) y3 y4
        rect metal1 $x1 $y3 $x2 $y4
        rect metal1 [expr {$x1 - 0.9}] $y3 [expr {$x1 - 0.4}] $y2
        rect metal1 [expr {$x1 - 0.9}] $y3 $x1 $y4
        rect metal1 [expr {$x1 - 0.9}] $y1 $x1 $y2
    }
}

proc width {inst} { global dev; return [expr {[lindex $dev($inst,bbox) 2] - [lindex $dev($inst,bbox) 0]}] }
proc height {inst} { global dev; return [expr {[lindex $dev($inst,bbox) 3] - [lindex $dev($inst,bbox) 1]}] }


proc res_gen {w} { return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] }
proc col {inst k} { global dev; return [lindex $dev($inst,cols) $k] }
proc cx {inst k} { return [center_x [col $inst $k]] }
proc mid {inst} { global dev; return [expr {($dev($inst,top) + $dev($inst,bottom)) / 2.0}] }
proc mid_x {inst} { global dev; return [expr {([lindex $dev($inst,bbox) 0] + [lindex $dev($inst,bbox) 2]) / 2.0}] }

# Straps in a finger region: n straps from the top down, each $strap tall.
proc strap_y {inst index count} {
    global dev strap
    set span [expr {$dev($inst,top) - $dev($inst,bottom) - 1.0}]
    set step [expr {$span / $count}]
    set y2 [expr {$dev($inst,top) - 0.5 - $index * $step - ($step - $strap) / 2.0}]
    return [list [expr {$y2 - $strap}] $y2]
}

# Straps in a finger region as strap_y, each as tall as the fingers allow up to 1.2 um.
proc finger_strap {inst index count} {
    global dev
    set pitch [expr {($dev($inst,top) - $dev($inst,bottom)) / $count}]
    set height [expr {min(1.2, $pitch - 0.3)}]
    if {$height < 0.5} { error "fingers of $inst are too short for $count straps" }
    set y2 [expr {$dev($inst,top) - $index * $pitch - ($pitch - $height) / 2.0}]
    return [list [expr {$y2 - $height}] $y2]
}

# Drains joined to the gate: odd columns up to the gate bar, even columns left for the source.
proc diode {inst} {
    global dev
    gate_bar $inst $inst
    set k 0
    foreach c $dev($inst,cols) {
        if {$k % 2} { rect metal1 [lindex $c 0] [lindex $c 3] [lindex $c 2] [lindex $dev($inst,gate) 1] }
        incr k
    }
}

# Even columns down to the ring.
proc grounded_sources {inst} {
    global dev
    set k 0
    foreach c $dev($inst,cols) {
        if {$k % 2 == 0} { rect metal1 [lindex $c 0] [lindex $dev($inst,ring) 0] [lindex $c 2] [expr {[lindex $c 1] + 0.5}] }
        incr k
    }
}

# PAIR ROW
# Units of a pair in the given order of A, B and D, one pitch apart; A is M1_k, B is M2_k, D a
# dummy. The end units are dummies and are shorted. Returns the names in order.
proc pair_row {order gen x_left y pitch params} {
    set names {}
    set count(A) 0; set count(B) 0; set count(D) 0
    foreach kind $order {
        incr count($kind)
        set inst [expr {$kind eq "D" ? "DUMMY$count(D)" : "M[expr {$kind eq "A" ? 1 : 2}]_$count($kind)"}]
        lappend names $inst
        mos $inst $gen [expr {$x_left + [llength $names] * $pitch - $pitch}] $y $params
    }
    foreach inst [list [lindex $names 0] [lindex $names end]] { short_device $inst }
    return $names
}

proc units_of {names order kind} {
    set units {}
    foreach inst $names k $order { if {$k eq $kind} { lappend units $inst } }
    return $units
}

# Source columns (even) and drain columns (odd) of the listed devices.
proc pair_columns {units} {
    global dev
    set sources {}; set drains {}
    foreach inst $units {
        set k 0
        foreach c $dev($inst,cols) {
            if {$k % 2} { lappend drains $c } else { lappend sources $c }
            incr k
        }
    }
    return [list $sources $drains]
}

# Each unit's gate pad taken up on metal1 to a metal2 line at y_line, with a via1 onto it.
proc gate_drops {units gate_low y_line} {
    foreach inst $units {
        set x [gate_x $inst]
        rect metal1 [expr {$x - 0.17}] $gate_low [expr {$x + 0.17}] [expr {$y_line + 0.3}]
        via via1 [expr {$x - 0.16}] [expr {$y_line - 0.2}] [expr {$x + 0.16}] [expr {$y_line + 0.2}]
    }
}

# TAIL
# A pair's tail M3: sources down to the ring, drains on one strap, the TAIL riser up the middle to
# the pair's source strap at tail_high, the gate pads on the bias pin.
proc tail_device {gen x y params bias tail_high} {
    global dev
    mos M3 $gen $x $y $params
    grounded_sources M3
    lassign [pair_columns M3] sources drains
    lassign [finger_strap M3 0 1] drain_low drain_high
    set x_riser [mid_x M3]
    strap [lindex $dev(M3,cols) 0 0] [lindex $dev(M3,cols) end 2] $drain_low $drain_high $drains
    rect metal2 [expr {$x_riser - 0.3}] $drain_low [expr {$x_riser + 0.3}] $tail_high
    netlabel TAIL metal2 [expr {$x_riser - 0.3}] $drain_high [expr {$x_riser + 0.3}] [expr {$drain_high + 0.6}]
    gate_bar M3 M3
    lassign $dev(M3,gate) a b
    pin $bias metal1 [lindex $dev(M3,cols) 0 0] $a [lindex $dev(M3,cols) end 2] $b
}

# Order of 2n units of two devices A and B: ABBA repeated, so both share one centroid when n is even;
# an odd n ends on AB and leaves the centroids 1/n of a pitch apart.
proc centroid_order {n} {
    set order {}
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend order [lindex {A B B A} [expr {$k % 4}]]
    }
    return $order
}

# Centre of a unit's gate, between its outer columns.
proc gate_x {inst} {
    global dev
    return [expr {([center_x [lindex $dev($inst,cols) 0]] + [center_x [lindex $dev($inst,cols) end]]) / 2.0}]
}

# MOS whose fingers are too short for mos to tell columns from gate pads. Its columns are the metal
# over the diffusion contacts, and the rest of its metal is sorted as in mos.
proc short_mos {inst gen x y params} {
    global dev
    set shapes [device_shapes $inst $gen $x $y $params]
    set metal [shapes_on $shapes {metal1 viali}]
    set contacts [shapes_on $shapes {ndiffc pdiffc}]
    set columns {}
    foreach contact [lsort -real -index 0 $contacts] {
        lassign $contact ca cb cc cd
        set over {}
        foreach r $metal {
            lassign $r a b c d
            if {$a <= $cc && $c >= $ca && $b <= $cd && $d >= $cb} { lappend over $r }
        }
        lappend columns [bounds $over]
    }
    record_mos $inst $shapes $metal $columns
}
