# SIZES
# Widths are the schematic's total W and nf its fingers; each copy has the same devices.
set sense_w 80;        set sense_l 1.65;      set sense_nf 8        ;# M1A and M1B
set sense_unit_nf 2                                                   ;# fingers of a sense unit
set sense_tail_w 6;    set sense_tail_l 0.5;  set sense_tail_nf 3   ;# MT1
set gain_w 8;          set gain_l 1;          set gain_nf 2         ;# M3A and M3B
set gain_tail_w 3;     set gain_tail_l 0.5;   set gain_tail_nf 1    ;# MT3
set drive_w 2;         set drive_l 0.5;       set drive_nf 4        ;# M2A
set sink_w 0.5;        set sink_l 2;          set sink_nf 1         ;# M2B
set output_tail_w 1;   set output_tail_l 1;   set output_tail_nf 1  ;# MT2
set steer_w 1;         set steer_l 1;         set steer_nf 1        ;# M4A and M4B
set steer_tail_w 1;    set steer_tail_l 1;    set steer_tail_nf 1   ;# MT4
set mirror_w 16;       set mirror_l 1;        set mirror_nf 8       ;# MPB
set pull_up_w 2;       set pull_up_l 1;       set pull_up_nf 1      ;# MUP
set load_w 0.69;       set load_l 64                                  ;# RLA and RLB
set gain_load_w 0.35;  set gain_load_l 62                             ;# RL3A and RL3B
set baseline_w 0.35;   set baseline_l 100;    set baseline_bars 20  ;# R2A to R2T

# SPACING
set gap 0.6          ;# between device rings in a row
set group_gap 1.0    ;# between the resistor groups and the column of devices
set track 1.0        ;# pitch of the metal2 tracks
set margin 0.8       ;# from a row to its first track
set edge 1.5         ;# from the column's outer devices to its edge

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# Source and drain columns. A copy's device with an even count of columns takes its drain on the
# left, so that its routes mirror the main copy's.
proc roles {inst} {
    global dev mirrored
    lassign [pair_columns $inst] sources drains
    if {[info exists mirrored($inst)] && [llength $dev($inst,cols)] % 2 == 0} { return [list $drains $sources] }
    return [list $sources $drains]
}

# The columns by their distance from the column's centre line, nearest first.
proc by_distance {columns} {
    return [lsort -command {apply {{a b} {
        global x_mid
        expr {abs([center_x $a] - $x_mid) < abs([center_x $b] - $x_mid) ? -1 : 1}
    }}} $columns]
}
proc outer {inst} { global dev; return [lindex [by_distance $dev($inst,cols)] end] }

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.26}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.26}]
}

proc track_line {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.26}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.26}] [expr {$y + 0.2}]
}

proc via1_at {x y} { via via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc via2_at {x y} { via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# A riser's end on a column of a device, at height y.
proc column_land {col y} {
    via1_at [center_x $col] $y
    via2_at [center_x $col] $y
}

# A gate pad taken up on metal1 at x to height y, with via1 and via2 there.
proc gate_land {inst x y} {
    global dev
    rect metal1 [expr {$x - 0.17}] [lindex $dev($inst,gate) 0] [expr {$x + 0.17}] [expr {$y + 0.22}]
    via1_at $x $y
    via2_at $x $y
}

# The columns' feet taken down to the ring on metal1.
proc to_ring {inst columns} {
    global dev
    foreach c $columns {
        rect metal1 [lindex $c 0] [lindex $dev($inst,ring) 0] [lindex $c 2] [expr {min([lindex $c 1] + 0.5, [lindex $c 3])}]
    }
}

# The kit has a res_high_po generator for each width it models; a bar of another width is drawn by
# the generator of the next narrower one.
proc bar_gen {w} {
    set gen ""
    foreach kit_w {0.35 0.69 1.41 2.85 5.73} { if {$kit_w <= $w + 1e-6} { set gen [res_gen $kit_w] } }
    if {$gen eq ""} { error "no res_high_po generator draws a bar $w um wide" }
    return $gen
}

# A resistor pad's middle.
proc pad_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc pad_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }

# A resistor dummy: both pads on its ring.
proc short_resistor {inst} {
    global dev
    rect metal1 {*}$dev($inst,plus)
    lassign $dev($inst,minus) a b c d
    rect metal1 $a [lindex $dev($inst,ring) 1] $c $d
}

# A gate taken to a riser at x: straight up to height y where the riser crosses the gate's pads,
# else up at the gate's middle and across on metal2 at height y.
proc gate_to_riser {inst x y} {
    global dev
    if {$x >= [lindex $dev($inst,cols) 0 0] && $x <= [lindex $dev($inst,cols) end 2]} {
        gate_land $inst $x $y
        return
    }
    set x_gate [gate_x $inst]
    rect metal1 [expr {$x_gate - 0.17}] [lindex $dev($inst,gate) 0] [expr {$x_gate + 0.17}] [expr {$y + 0.22}]
    via1_at $x_gate $y
    track_line $y $x $x_gate
    via2_at $x $y
}

# A column's middle.
proc column_y {c} { return [expr {([lindex $c 1] + [lindex $c 3]) / 2.0}] }

# Columns taken down on metal2 to a line at height y, which joins them.
proc columns_to_line {columns y} {
    foreach c $columns {
        set x [center_x $c]
        via1_at $x [column_y $c]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {[column_y $c] + 0.22}]
    }
    set xs [lmap c $columns { center_x $c }]
    track_line $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# A pair (M2 or M4) whose gates reach the second pair's drains by `connect` at height land, with
# its sources and its tail's drains joined on a line at height line.
proc pair_on_tail {copy pair tail connect land line} {
    global rise
    foreach inst [list ${pair}A$copy ${pair}B$copy] gate_net [list D3A$copy D3B$copy] {
        gate_bar $inst $inst
        $connect $inst [lindex $rise($gate_net) 0] $land
    }
    set joined {}
    foreach inst [list ${pair}A$copy ${pair}B$copy] { lassign [roles $inst] sources; set joined [concat $joined $sources] }
    lassign [roles $tail$copy] sources drains
    to_ring $tail$copy $sources
    columns_to_line [concat $joined $drains] $line
}

# CELL
load restorer -force
box 0 0 0 0

set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
proc mos_params {w l nf} { return [list w [expr {$w / double($nf)}] l $l nf $nf botc 0 viagb 100] }
set sense_params [mos_params [expr {$sense_w * $sense_unit_nf / double($sense_nf)}] $sense_l $sense_unit_nf]
set sense_tail_params [mos_params $sense_tail_w $sense_tail_l $sense_tail_nf]
set gain_params [mos_params $gain_w $gain_l $gain_nf]
set gain_tail_params [mos_params $gain_tail_w $gain_tail_l $gain_tail_nf]
set drive_params [mos_params $drive_w $drive_l $drive_nf]
set sink_params [mos_params $sink_w $sink_l $sink_nf]
set output_tail_params [mos_params $output_tail_w $output_tail_l $output_tail_nf]
set steer_params [mos_params $steer_w $steer_l $steer_nf]
set steer_tail_params [mos_params $steer_tail_w $steer_tail_l $steer_tail_nf]
set mirror_params [mos_params $mirror_w $mirror_l $mirror_nf]
set pull_up_params [mos_params $pull_up_w $pull_up_l $pull_up_nf]
# wmax 0 lets a generator draw a bar wider than its own width.
set load_params [list w $load_w l $load_l wmax 0 viagb 100]
set gain_load_params [list w $gain_load_w l $gain_load_l wmax 0 viagb 100]
set baseline_params [list w $baseline_w l $baseline_l wmax 0 viagb 100]

lassign [device_size $nmos $sense_params] unit_width unit_height
foreach name {load gain_load baseline} w [list $load_w $gain_load_w $baseline_w] {
    lassign [device_size [bar_gen $w] [set ${name}_params]] ${name}_width ${name}_height
}

# FLOORPLAN
# The sense row along the bottom with its four gate lines over it, then a channel of tracks. Over
# the channel a column of the other devices, the main copy left of its centre line and the copy
# mirrored to the right, and right of the column the R2 bars. The loads and the second loads stand
# over the column's devices, above a second channel where the risers from the column end.
set units_each [expr {$sense_nf / $sense_unit_nf}]
if {$units_each % 2} { error "each sense device needs an even count of units for the common centroid" }
set order D
for {set k 0} {$k < $units_each / 2} {incr k} {
    lappend order M1A M1B M1B_REPLICA M1A_REPLICA M1A_REPLICA M1B_REPLICA M1B M1A
}
lappend order D
set pitch [expr {$unit_width + $gap}]
set x_rail 0.2
set x_left 1.5
set y_sense 1.0

set load_order {D RLA RLB RLB_REPLICA RLA_REPLICA D}
set gain_load_order {D RL3A RL3B RL3B_REPLICA RL3A_REPLICA D}
# From the column outwards; A is the main copy's, B the copy's, each chain starting at AC.
set baseline_order [concat D [centroid_order $baseline_bars] D]
set x_column $x_left

# Rows of the column, each from the centre line outwards for the main copy. Each item names the
# device, its generator, its parameters and the proc that draws it.
set rows [list \
    [list [list M3B $nmos $gain_params mos] [list M3A $nmos $gain_params mos] \
        [list GAIN_DUMMY $nmos $gain_params mos] [list MT3 $nmos $gain_tail_params mos]] \
    [list [list M2B $nmos $sink_params short_mos] [list M2A $nmos $drive_params short_mos] \
        [list MT2 $nmos $output_tail_params short_mos] [list MT1 $nmos $sense_tail_params mos]] \
    [list [list MUP $pmos $pull_up_params mos] [list MPB $pmos $mirror_params mos]] \
    [list [list M4B $nmos $steer_params short_mos] [list M4A $nmos $steer_params short_mos] \
        [list MT4 $nmos $steer_tail_params short_mos]]]
set half 0
foreach row $rows {
    set width [expr {-$gap / 2.0}]
    foreach item $row {
        lassign $item name gen params
        set size($name) [device_size $gen $params]
        set width [expr {$width + $gap + [lindex $size($name) 0]}]
    }
    set half [expr {max($half, $width)}]
}
set half [expr {$half + $edge}]
set x_mid [expr {$x_column + $half}]
set x_baseline [expr {$x_column + 2 * $half + $group_gap}]
set x_column_left [expr {$x_mid - $half + 0.6}]
set x_column_right [expr {$x_mid + $half - 0.6}]

# Both load groups side by side, centred over the column.
set loads_width [expr {[llength $load_order] * ($load_width + $gap) - $gap}]
set gain_loads_width [expr {[llength $gain_load_order] * ($gain_load_width + $gap) - $gap}]
set x_loads [expr {$x_mid - ($loads_width + $group_gap + $gain_loads_width) / 2.0}]
set x_gain_loads [expr {$x_loads + $loads_width + $group_gap}]
set x_vdd_riser [expr {$x_column_left + 1.5}]

# heights: sense row, gate lines, channel, then the band and the column's first row
set y_lines [expr {$y_sense + $unit_height + $margin}]
# PRE and REFERENCE in the middle lines, so that each copy's inputs have alike neighbours
set line_nets {VTHP PRE REFERENCE VTHN}
set k 0
foreach net $line_nets { set y_line($net) [expr {$y_lines + $k * 1.2}]; incr k }
set channel_nets {AC AC_REPLICA}
set k 0
foreach net $channel_nets {
    set y_track($net) [expr {$y_line(VTHN) + 0.3 + $margin + 0.2 + $k * $track}]
    incr k
}
set y_band [expr {$y_track([lindex $channel_nets end]) + 0.2 + $margin + 0.6}]

# SENSE ROW
# A is M1A, B is M1B and the primed units the copy's, in the order A B B' A' A' B' B A repeated;
# each device's units share one centroid with all the others'. A dummy at each end.
array set drain_of {M1A D1A M1B D1B M1A_REPLICA D1A_REPLICA M1B_REPLICA D1B_REPLICA}
array set gate_of {M1A PRE M1B VTHP M1A_REPLICA REFERENCE M1B_REPLICA VTHN}
array set tail_of {M1A T1 M1B T1 M1A_REPLICA T1_REPLICA M1B_REPLICA T1_REPLICA}
set units {}
set k 0
foreach kind $order {
    incr count($kind)
    set inst [expr {$kind eq "D" ? "SENSE_DUMMY_$count(D)" : "${kind}_$count($kind)"}]
    mos $inst $nmos [expr {$x_left + $k * $pitch}] $y_sense $sense_params
    if {$kind eq "D"} { short_device $inst } else { lappend units $inst; set kind_of($inst) $kind }
    incr k
}
set first [lindex $units 0]
set last [lindex $units end]
set x_first [lindex $dev($first,cols) 0 0]
set x_last [lindex $dev($last,cols) end 2]

# straps: the four drains and the two tails
set sense_straps {D1A D1B D1B_REPLICA D1A_REPLICA T1 T1_REPLICA}
foreach inst $units {
    lassign [pair_columns $inst] sources drains
    foreach c $drains { lappend on($drain_of($kind_of($inst))) $c }
    foreach c $sources { lappend on($tail_of($kind_of($inst))) $c }
}
set k 0
foreach net $sense_straps {
    lassign [finger_strap $first $k [llength $sense_straps]] a b
    strap $x_first $x_last $a $b $on($net)
    set y_strap($net) [expr {($a + $b) / 2.0}]
    incr k
}

# A riser's end on a strap, which is drawn out to it at the end.
proc strap_land {net x} {
    global y_strap land_xs
    via2_at $x $y_strap($net)
    lappend land_xs($net) $x
}

# gate lines, one for each device
lassign $dev($first,gate) gate_low gate_high
foreach net $line_nets {
    set group {}
    foreach inst $units { if {$gate_of($kind_of($inst)) eq $net} { lappend group $inst } }
    foreach inst $group { gate_bar $inst $inst }
    gate_drops $group $gate_low $y_line($net)
    set line_x1($net) [expr {[gate_x [lindex $group 0]] - 0.3}]
    set line_x2($net) [expr {[gate_x [lindex $group end]] + 0.3}]
}

# R2
# The bars side by side, the copies' interleaved as A B B A repeated from the column outwards, so
# that the two chains share one centroid. Each chain starts at AC on the foot of its first bar and
# joins its bars head to head and foot to foot; adjacent bars join on metal1 and the others on
# metal2, over the joins that they enclose.
set k 0
foreach kind $baseline_order {
    if {$kind eq "D"} {
        set inst R2_DUMMY_$k
        resistor $inst [bar_gen $baseline_w] [expr {$x_baseline + $k * ($baseline_width + $gap)}] $y_band [concat $baseline_params viagt 100]
        short_resistor $inst
    } else {
        incr chain($kind)
        set inst [expr {$kind eq "A" ? "R2_$chain($kind)" : "R2_$chain($kind)_REPLICA"}]
        resistor $inst [bar_gen $baseline_w] [expr {$x_baseline + $k * ($baseline_width + $gap)}] $y_band $baseline_params
        lappend chain_bars($kind) [list $inst $k]
    }
    incr k
}
foreach kind {A B} {
    if {$chain($kind) != $baseline_bars} { error "R2 has $chain($kind) bars in one copy, not $baseline_bars" }
    set end plus
    foreach from [lrange $chain_bars($kind) 0 end-1] to [lrange $chain_bars($kind) 1 end] {
        lassign $from a k_a
        lassign $to b k_b
        if {abs($k_b - $k_a) == 1} {
            lassign $dev($a,$end) x1 y1 x2 y2
            lassign $dev($b,$end) x3 y3 x4 y4
            rect metal1 [expr {min($x1, $x3)}] $y1 [expr {max($x2, $x4)}] $y2
        } else {
            set y [pad_y $dev($a,$end)]
            via1_at [pad_x $dev($a,$end)] $y
            via1_at [pad_x $dev($b,$end)] $y
            rect metal2 [pad_x $dev($a,$end)] [expr {$y - 0.22}] [pad_x $dev($b,$end)] [expr {$y + 0.22}]
        }
        set end [expr {$end eq "plus" ? "minus" : "plus"}]
    }
    set first_bar($kind) [lindex $chain_bars($kind) 0 0]
    set last_bar($kind) [lindex $chain_bars($kind) end 0]
    set last_end($kind) $end
}

# AC feet down to their tracks; VTHP and VTHN from the last bars' free ends down to their gate lines
foreach kind {A B} net {AC AC_REPLICA} {
    set r $dev($first_bar($kind),minus)
    via1_at [pad_x $r] [pad_y $r]
    via2_at [pad_x $r] [pad_y $r]
    riser [pad_x $r] [pad_y $r] $y_track($net)
    via2_at [pad_x $r] $y_track($net)
    lappend track_xs($net) [pad_x $r]
}
foreach kind {A B} net {VTHP VTHN} {
    set r $dev($last_bar($kind),$last_end($kind))
    set x [pad_x $r]
    via1_at $x [pad_y $r]
    via2_at $x [pad_y $r]
    riser $x [pad_y $r] $y_line($net)
    via2_at $x $y_line($net)
    set line_x2($net) [expr {max($line_x2($net), $x + 0.3)}]
}
# all four lines as long as the longest, so that the copies' lines load their nets alike
set x1 [tcl::mathfunc::min {*}[lmap net $line_nets { set line_x1($net) }]]
set x2 [tcl::mathfunc::max {*}[lmap net $line_nets { set line_x2($net) }]]
foreach net $line_nets {
    rect metal2 $x1 [expr {$y_line($net) - 0.3}] $x2 [expr {$y_line($net) + 0.3}]
    pin $net metal2 $x1 [expr {$y_line($net) - 0.3}] $x2 [expr {$y_line($net) + 0.3}]
}

# COLUMN
# Rows bottom up: the second pairs with their tail MT3; M2B, M2A, MT2 and MT1; MUP and MPB; M4B,
# M4A and MT4. Between the first two rows the VBN and T2 lines, between the last two the T4 line.
# Gates are taken up to landings over their rows. The sense drains and the second pairs' drains
# rise through the column to the loads, and the gates of M2A, M2B, M4A and M4B hang on them.
proc place_row {row y} {
    global x_mid gap size mirrored
    foreach side {-1 1} {
        set x_edge [expr {$x_mid + $side * $gap / 2.0}]
        foreach item $row {
            lassign $item name gen params draw
            set inst [expr {$side < 0 ? $name : "${name}_REPLICA"}]
            set w [lindex $size($name) 0]
            set x [expr {$side < 0 ? $x_edge - $w : $x_edge}]
            $draw $inst $gen $x $y $params
            if {$side > 0} { set mirrored($inst) 1 }
            set x_edge [expr {$side < 0 ? $x - $gap : $x + $w + $gap}]
        }
    }
}
proc row_top {row} {
    global dev
    set top -1e9
    foreach item $row { set top [expr {max($top, [lindex $dev([lindex $item 0],bbox) 3])}] }
    return $top
}

set y_row(1) $y_band
place_row [lindex $rows 0] $y_row(1)
set y_land(1) [expr {[row_top [lindex $rows 0]] + 0.5}]
set y_vbn [expr {$y_land(1) + $track}]
set y_t2 [expr {$y_vbn + $track}]
set y_row(2) [expr {$y_t2 + 0.2 + $margin}]
place_row [lindex $rows 1] $y_row(2)
set y_land(2) [expr {[row_top [lindex $rows 1]] + 0.5}]
# the PMOS row clear of the landings by its rail and the edge of its well
set y_row(3) [expr {$y_land(2) + 1.6}]
place_row [lindex $rows 2] $y_row(3)
set y_land(3) [expr {[row_top [lindex $rows 2]] + 0.5}]
set y_t4 [expr {$y_land(3) + $track}]
set y_row(4) [expr {$y_t4 + 0.2 + $margin}]
place_row [lindex $rows 3] $y_row(4)
set y_land(4) [expr {[row_top [lindex $rows 3]] + 0.5}]
lassign $dev(MUP,ring) a b
set y_vdd_rail [expr {($a - 0.5 + $b) / 2.0}]

# The load channel, with VDD lowest for M4A's drains. A foot's riser must not pass a riser from the
# column that ends on a higher track, which sets the order of the others.
set load_channel_nets {VDD D3A_REPLICA D1B_REPLICA D1A D1B D3B D3B_REPLICA D1A_REPLICA D3A}
set k 1
foreach net $load_channel_nets { set y_track($net) [expr {$y_land(4) + $k * $track}]; incr k }
set y_loads [expr {$y_track([lindex $load_channel_nets end]) + 0.2 + $margin + 0.6}]

foreach copy {"" _REPLICA} {
    # second pair: gates on the sense drains, drains on risers up the column
    foreach inst [list M3A$copy M3B$copy] gate_net [list D1B$copy D1A$copy] drain_net [list D3A$copy D3B$copy] {
        gate_bar $inst $inst
        set x_gate [center_x [outer $inst]]
        gate_land $inst $x_gate $y_land(1)
        strap_land $gate_net $x_gate
        set rise($gate_net) [list $x_gate $y_strap($gate_net)]
        lassign [roles $inst] sources drains
        lassign [finger_strap $inst 0 2] a b
        column_land [lindex $drains 0] [expr {($a + $b) / 2.0}]
        set rise($drain_net) [list [center_x [lindex $drains 0]] [expr {($a + $b) / 2.0}]]
    }
    short_device GAIN_DUMMY$copy

    # T3: MT3's drain and the pair's sources on one strap low in the fingers
    lassign [finger_strap M3A$copy 1 2] a b
    set t3 {}
    foreach inst [list M3A$copy M3B$copy] { lassign [roles $inst] sources; set t3 [concat $t3 $sources] }
    lassign [roles MT3$copy] sources drains
    to_ring MT3$copy $sources
    set t3 [concat $t3 $drains]
    set xs [lmap c $t3 { center_x $c }]
    strap [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $a $b $t3

    # MT1: drains on a strap, down to the sense row's tail strap
    lassign [roles MT1$copy] sources drains
    to_ring MT1$copy $sources
    lassign [finger_strap MT1$copy 0 1] a b
    set xs [lmap c $drains { center_x $c }]
    strap [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $a $b $drains
    set x [center_x [lindex [by_distance $drains] 0]]
    riser $x [expr {($a + $b) / 2.0}] $y_strap(T1$copy)
    via2_at $x [expr {($a + $b) / 2.0}]
    strap_land T1$copy $x

    # VBN: MT3's gate up to the VBN line, MT1's down to it on a riser
    gate_bar MT3$copy MT3$copy
    set x [gate_x MT3$copy]
    rect metal1 [expr {$x - 0.17}] [lindex $dev(MT3$copy,gate) 0] [expr {$x + 0.17}] [expr {$y_vbn + 0.22}]
    via1_at $x $y_vbn
    lappend vbn_xs $x
    gate_bar MT1$copy MT1$copy
    set x [gate_x MT1$copy]
    gate_land MT1$copy $x $y_land(2)
    riser $x $y_vbn $y_land(2)
    via2_at $x $y_vbn
    lappend vbn_xs $x

    # M2A and M2B: gates on the second pair's drains, sources down to the T2 line
    pair_on_tail $copy M2 MT2 gate_land $y_land(2) $y_t2

    # MT2's and MT4's gates on one riser from the VBN line
    gate_bar MT2$copy MT2$copy
    set x [gate_x MT2$copy]
    gate_land MT2$copy $x $y_land(2)
    riser $x $y_vbn $y_land(4)
    via2_at $x $y_vbn
    lappend vbn_xs $x
    gate_bar MT4$copy MT4$copy
    gate_to_riser MT4$copy $x $y_land(4)

    # VDD: M2A's drains up to the PMOS rail
    lassign [roles M2A$copy] sources drains
    foreach c $drains {
        set x [center_x $c]
        via1_at $x [column_y $c]
        rect metal2 [expr {$x - 0.16}] [expr {[column_y $c] - 0.22}] [expr {$x + 0.16}] [expr {$y_vdd_rail + 0.22}]
        via1_at $x $y_vdd_rail
    }

    # PB: MPB a diode, MUP's gate joined to its gate
    diode MPB$copy
    lassign [roles MPB$copy] sources
    to_ring MPB$copy $sources
    gate_bar MUP$copy MUP$copy
    lassign $dev(MUP$copy,gate) a b
    set x1 [expr {min([lindex $dev(MUP$copy,cols) end 2], [lindex $dev(MPB$copy,cols) end 2])}]
    set x2 [expr {max([lindex $dev(MUP$copy,cols) 0 0], [lindex $dev(MPB$copy,cols) 0 0])}]
    rect metal1 $x1 $a $x2 $b
    lassign [roles MUP$copy] sources
    to_ring MUP$copy $sources

    # M4A and M4B: gates on the second pair's drains, sources down to the T4 line
    pair_on_tail $copy M4 MT4 gate_to_riser $y_land(4) $y_t4

    # M4A's drain up to the VDD track
    lassign [roles M4A$copy] sources drains
    set c [lindex $drains 0]
    via1_at [center_x $c] [column_y $c]
    rect metal2 [expr {[center_x $c] - 0.16}] [expr {[column_y $c] - 0.22}] [expr {[center_x $c] + 0.16}] $y_track(VDD)
    lappend track_xs(VDD) [center_x $c]

    # M4B's drain down to MUP's gate, beside the T4 line; the via sits over the gate pads, clear of
    # MUP's columns
    lassign [roles M4B$copy] sources drains
    set c [lindex $drains 0]
    set x [center_x $c]
    lassign $dev(MUP$copy,gate) a b
    set x_gate [expr {min(max($x, [lindex $dev(MUP$copy,cols) 0 0] + 0.17), [lindex $dev(MUP$copy,cols) end 2] - 0.17)}]
    set y [expr {$b + 0.1}]
    rect metal1 [expr {$x_gate - 0.17}] $a [expr {$x_gate + 0.17}] [expr {$y + 0.22}]
    via1_at $x_gate $y
    via1_at $x [column_y $c]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {[column_y $c] + 0.22}]
    rect metal2 [expr {min($x, $x_gate) - 0.16}] [expr {$y - 0.22}] [expr {max($x, $x_gate) + 0.16}] [expr {$y + 0.22}]

    # AC: up from its track to M2B's drain and MUP's drain
    set net AC$copy
    lassign [roles M2B$copy] sources drains
    set x [center_x [lindex $drains 0]]
    column_land [lindex $drains 0] [column_y [lindex $drains 0]]
    lassign [roles MUP$copy] sources drains
    set c [lindex $drains 0]
    set y [expr {$dev(MUP$copy,bottom) + 0.6}]
    via1_at [center_x $c] $y
    rect metal2 [expr {min($x, [center_x $c]) - 0.26}] [expr {$y - 0.26}] [expr {max($x, [center_x $c]) + 0.26}] [expr {$y + 0.26}]
    via2_at $x $y
    riser $x $y_track($net) $y
    via2_at $x $y_track($net)
    lappend track_xs($net) $x
}

# LOADS
# Each group side by side in one orientation with a dummy at each end; heads up, feet down.
proc resistor_row {names gen params x y width} {
    global dev gap
    set k 0
    set placed {}
    foreach name $names {
        set inst [expr {$name eq "D" ? "[lindex $names 1]_DUMMY_$k" : $name}]
        set p [expr {$name eq "D" ? [concat $params viagt 100] : $params}]
        resistor $inst $gen [expr {$x + $k * ($width + $gap)}] $y $p
        if {$name eq "D"} { short_resistor $inst }
        lappend placed $inst
        incr k
    }
    return $placed
}
set loads [resistor_row $load_order [bar_gen $load_w] $load_params $x_loads $y_loads $load_width]
set gain_loads [resistor_row $gain_load_order [bar_gen $gain_load_w] $gain_load_params $x_gain_loads $y_loads $gain_load_width]

# VDD bars over the heads of each group, joined on metal2 and down a riser to the PMOS rail
foreach group [list $loads $gain_loads] {
    set a [lindex $group 1]
    set b [lindex $group end-1]
    lassign $dev($a,plus) x1 y1
    lassign $dev($b,plus) - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
set y_vdd [pad_y $dev(RL3A,plus)]
set x_join [pad_x $dev(RLA_REPLICA,plus)]
via1_at $x_join [pad_y $dev(RLA_REPLICA,plus)]
rect metal2 [expr {$x_join - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_join + 0.2}] [expr {[pad_y $dev(RLA_REPLICA,plus)] + 0.2}]
track_line $y_vdd $x_vdd_riser [pad_x $dev(RL3A,plus)]
via1_at [pad_x $dev(RL3A,plus)] $y_vdd
via2_at $x_vdd_riser $y_vdd
lassign $dev(RLA,plus) a b c d
pin VDD metal1 $a $b [lindex $dev(RLB,plus) 2] $d
lappend track_xs(VDD) $x_vdd_riser

# feet down to their tracks in the load channel, where the risers from the column end
set feet {}
foreach inst {RLA RLB RLB_REPLICA RLA_REPLICA RL3A RL3B RL3B_REPLICA RL3A_REPLICA} \
    net {D1A D1B D1B_REPLICA D1A_REPLICA D3A D3B D3B_REPLICA D3A_REPLICA} {
    lappend feet $net [pad_x $dev($inst,minus)] [pad_y $dev($inst,minus)]
}
foreach {net x y} $feet {
    foreach other [array names rise] {
        if {$other ne $net && abs($x - [lindex $rise($other) 0]) < 0.9 && $y_track($net) < $y_track($other)} {
            error "the riser from the foot of $net would pass the riser of $other; reorder the load channel"
        }
    }
}
foreach {net x y} $feet {
    via1_at $x $y
    via2_at $x $y
    riser $x $y $y_track($net)
    via2_at $x $y_track($net)
    lappend track_xs($net) $x
}
foreach net [array names rise] {
    lassign $rise($net) x y
    riser $x $y $y_track($net)
    via2_at $x $y_track($net)
    lappend track_xs($net) $x
}

# STRAPS AND TRACKS
# The sense straps run out to their furthest risers.
foreach net $sense_straps {
    set xs [concat $land_xs($net) $x_first $x_last]
    track_line $y_strap($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach net [concat $channel_nets $load_channel_nets] {
    set xs $track_xs($net)
    track_line $y_track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
foreach net {AC AC_REPLICA} {
    set xs $track_xs($net)
    pin $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.26}] [expr {$y_track($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.26}] [expr {$y_track($net) + 0.2}]
}
track_line $y_vbn [tcl::mathfunc::min {*}$vbn_xs] [tcl::mathfunc::max {*}$vbn_xs]
pin VBN metal2 [expr {[tcl::mathfunc::min {*}$vbn_xs] - 0.26}] [expr {$y_vbn - 0.2}] [expr {[tcl::mathfunc::max {*}$vbn_xs] + 0.26}] [expr {$y_vbn + 0.2}]

# SUPPLIES
# VSS: the sense row's rail, the rail along the band's and the first row's rings, the NMOS rows'
# rails and the loads' rail, joined up the left edge and the column's edges. VDD: the PMOS rail
# inside the column's edges and its well, fed by the riser from the loads' heads.
set sense_right_ring [lindex $dev(SENSE_DUMMY_2,bbox) 2]
set cell_right [expr {max($sense_right_ring, [lindex $dev(R2_DUMMY_[expr {[llength $baseline_order] - 1}],bbox) 2]) + 0.2}]
lassign $dev(SENSE_DUMMY_1,ring) a b
rect metal1 $x_rail [expr {$a - 0.5}] $sense_right_ring $b
pin VSS metal1 $x_rail [expr {$a - 0.5}] $sense_right_ring $b
set y_sense_rail $a
lassign $dev(R2_DUMMY_0,ring) - a - b
rect metal1 $x_rail [expr {$a - 0.5}] [expr {$cell_right - 0.2}] $b
rect metal1 $x_rail $y_sense_rail [expr {$x_rail + 0.5}] $b
set y_band_rail $a
foreach inst {M2A M4A} {
    lassign $dev($inst,ring) c d
    rect metal1 [expr {$x_column_left - 0.25}] [expr {$c - 0.5}] [expr {$x_column_right + 0.25}] $d
}
lassign $dev(RLA,ring) - c - d
rect metal1 [expr {$x_column_left - 0.25}] [expr {$c - 0.5}] [expr {$x_column_right + 0.25}] $d
foreach x [list $x_column_left $x_column_right] {
    rect metal1 [expr {$x - 0.25}] $y_band_rail [expr {$x + 0.25}] $d
}

lassign $dev(MUP,ring) a b
rect metal1 [expr {$x_column_left + 0.6}] [expr {$a - 0.5}] [expr {$x_column_right - 0.6}] $b
stack metal3 $x_vdd_riser $y_vdd_rail
riser $x_vdd_riser $y_vdd_rail $y_vdd
via2_at $x_vdd_riser $y_track(VDD)
set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
foreach item [lindex $rows 2] {
    foreach copy {"" _REPLICA} {
        lassign $dev([lindex $item 0]$copy,bbox) a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
}
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]

# OUTPUT
select top cell
writeall force
gds write restorer.gds
quit -noprompt
