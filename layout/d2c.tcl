# SIZES
# Each width is per finger; the schematic's W is width times fingers.
set follower_w 2;   set follower_l 0.15;  set follower_nf 1     ;# MFP and MFN, lvt
set sink_w 3;       set sink_l 0.5;       set sink_nf 2         ;# MSP and MSN
set bias_sink_w 2;  set bias_sink_nf 1                          ;# M9
set pair_w 4;       set pair_l 0.35;      set pair_nf 2         ;# M1 and M2, lvt
set load_w 2;       set load_l 0.35;      set load_nf 2         ;# M4 and M5, lvt
set pull_down_nf 4                                              ;# M6, as a load finger
set bias_w 2;       set bias_l 0.35                             ;# M8, one finger, lvt
set pull_up_nf 2                                                ;# M7, as M8's finger
set tail_nf 6                                                   ;# M3, as M8's finger
set inverter_n_w 1.2;  set inverter_p_w 2.8;  set inverter_l 0.15   ;# M10 and M11

# SPACING
set gap 1.0          ;# between device rings in a row
set margin 0.8       ;# from a row to its channel's first track
set pitch 1.0        ;# between tracks in a channel, metal3
set trunk_pitch 1.2  ;# between trunks, metal2

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# ROWS
# Four rows, bottom to top. Every net leaves a device on a metal2 stub into the channel above its
# row (u) or below it (d), and each channel carries a metal3 track a net; the signal nets stay in one
# channel, and TAIL and PBIAS meet on metal2 trunks at the right. Gates leave at the device's left,
# drains going down and sources going up at its right; sources on the row's supply go to its ring.
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set sink [list $sink_w $sink_l]
set load [list $load_w $load_l]
set bias [list $bias_w $bias_l]
set pair [list $pair_w $pair_l]
set follower [list $follower_w $follower_l $follower_nf]
# name generator width length fingers gate drain source directions (gate drain source); "" a dummy
set rows {}
lappend rows [list \
    [list MSP $nfet {*}$sink $sink_nf VBN GP ring du-] \
    [list MFP $nfet_lvt {*}$follower INP VDD GP duu] \
    [list MFN $nfet_lvt {*}$follower INN VDD GN duu] \
    [list MSN $nfet {*}$sink $sink_nf VBN GN ring du-] \
    [list M9 $nfet $bias_sink_w $sink_l $bias_sink_nf VBN PBIAS ring du-]]
# The pair side by side in one orientation, a dummy at each end; its offset is divided by the
# discriminator's gain, so the pair is not drawn in common centroid.
lappend rows [list \
    [list DP1 $pfet_lvt {*}$pair 1 "" "" "" ---] \
    [list M1 $pfet_lvt {*}$pair $pair_nf GP IDLE TAIL dud] \
    [list M2 $pfet_lvt {*}$pair $pair_nf GN FIRE TAIL dud] \
    [list DP2 $pfet_lvt {*}$pair 1 "" "" "" ---]]
lappend rows [list \
    [list DN1 $nfet_lvt {*}$load 1 "" "" "" ---] \
    [list M4 $nfet_lvt {*}$load $load_nf IDLE IDLE ring dd-] \
    [list M5 $nfet_lvt {*}$load $load_nf FIRE FIRE ring dd-] \
    [list M6 $nfet_lvt {*}$load $pull_down_nf FIRE SWING ring -u-] \
    [list DN2 $nfet_lvt {*}$load 1 "" "" "" ---] \
    [list M10 $nfet $inverter_n_w $inverter_l 1 SWING HIT ring uu-]]
lappend rows [list \
    [list DB1 $pfet_lvt {*}$bias 1 "" "" "" ---] \
    [list M8 $pfet_lvt {*}$bias 1 PBIAS PBIAS ring dd-] \
    [list M3 $pfet_lvt {*}$bias $tail_nf PBIAS TAIL ring -d-] \
    [list M7 $pfet_lvt {*}$bias $pull_up_nf PBIAS SWING ring -d-] \
    [list DB2 $pfet_lvt {*}$bias 1 "" "" "" ---] \
    [list M11 $pfet $inverter_p_w $inverter_l 1 SWING HIT ring dd-]]
set supplies {VSS VDD VSS VDD}
# Devices whose gates share one line with the device before them.
set shared_gates {M6 M3 M7}
# Devices placed at one x in their rows, so that SWING and HIT stay short.
set aligned {M10 M11}

# CHANNELS
# Channel k lies above row k, channel -1 below the first row. Nets only from the row below take the
# lowest tracks, nets from both rows the middle ones, nets only from the row above the highest, so
# that no stub from one side reaches past a stub from the other.
proc terminal_channels {rows} {
    set result {}
    set k 0
    foreach row $rows {
        foreach device $row {
            lassign $device name generator w l nf gate drain source directions
            foreach net [list $gate $drain $source] direction [split $directions ""] {
                if {$net eq "" || $net eq "ring" || $direction eq "-"} continue
                lappend result [list $net [expr {$direction eq "u" ? $k : $k - 1}] [expr {$direction eq "u" ? "below" : "above"}]]
            }
        }
        incr k
    }
    return $result
}
set terminals [terminal_channels $rows]
for {set k -1} {$k < [llength $rows]} {incr k} {
    set below {}; set above {}
    foreach t $terminals {
        lassign $t net channel side
        if {$channel != $k} continue
        if {$side eq "below" && [lsearch $below $net] < 0} { lappend below $net }
        if {$side eq "above" && [lsearch $above $net] < 0} { lappend above $net }
    }
    set order($k) {}
    foreach net $below { if {[lsearch $above $net] < 0} { lappend order($k) $net } }
    foreach net $below { if {[lsearch $above $net] >= 0} { lappend order($k) $net } }
    foreach net $above { if {[lsearch $below $net] < 0} { lappend order($k) $net } }
}

# CELL
load d2c -force
box 0 0 0 0

proc device_params {w l nf} { return [list w $w l $l nf $nf botc 0 viagb 100] }
set x_left 2.5
set x_aligned 0
foreach row $rows {
    set x $x_left
    foreach device $row {
        lassign $device name generator w l nf
        set key [list $generator $w $l $nf]
        if {![info exists size($key)]} { set size($key) [device_size $generator [device_params $w $l $nf]] }
        if {[lsearch $aligned $name] >= 0} { set x_aligned [expr {max($x_aligned, $x)}] }
        set x [expr {$x + [lindex $size($key) 0] + $gap}]
    }
}
set y [expr {1.0 + [llength $order(-1)] * $pitch + 2 * $margin}]
set row_right 0
set k 0
foreach row $rows {
    set height 0
    foreach device $row {
        lassign $device name generator w l nf
        set height [expr {max($height, [lindex $size([list $generator $w $l $nf]) 1])}]
    }
    set x $x_left
    foreach device $row {
        lassign $device name generator w l nf
        if {[lsearch $aligned $name] >= 0} { set x $x_aligned }
        mos $name $generator $x $y [device_params $w $l $nf]
        set x [expr {[lindex $dev($name,bbox) 2] + $gap}]
    }
    set right($k) [expr {$x - $gap}]
    set row_right [expr {max($row_right, $right($k))}]
    set y [expr {$y + $height + 2 * $margin + max([llength $order($k)], 1) * $pitch}]
    incr k
}

# TRACK HEIGHTS
for {set k -1} {$k < [llength $rows]} {incr k} {
    set low [expr {1.0 + $margin}]
    if {$k >= 0} {
        foreach device [lindex $rows $k] { set low [expr {max($low, [lindex $dev([lindex $device 0],bbox) 3] + $margin)}] }
    }
    set j 0
    foreach net $order($k) {
        set track($k,$net) [expr {$low + 0.25 + $j * $pitch}]
        incr j
    }
}

# A metal2 stub at x from y_from to the track of net in channel k, with its via2 there.
set stubs {}
proc stub {net k x y_from} {
    global track stubs
    set y_track $track($k,$net)
    set y1 [expr {min($y_from, $y_track) - 0.2}]
    set y2 [expr {max($y_from, $y_track) + 0.2}]
    foreach s $stubs {
        lassign $s other_net other_k other_x other_y1 other_y2
        if {abs($other_x - $x) < 0.62 && $other_y1 < $y2 + 0.15 && $other_y2 > $y1 - 0.15 && $other_net ne $net} {
            error "stub of $net at $x meets the stub of $other_net"
        }
    }
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via via2 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] [expr {$y_track + 0.2}]
    lappend stubs [list $net $k $x $y1 $y2]
}

# DEVICES
# Columns alternate source and drain from the left.
set previous ""
set k 0
foreach row $rows {
    foreach device $row {
        lassign $device name generator w l nf gate drain source directions
        lassign [split $directions ""] gate_direction drain_direction source_direction
        if {$gate eq ""} {
            short_device $name
            set previous $name
            continue
        }
        set columns $dev($name,cols)
        set sources {}; set drains {}
        set j 0
        foreach c $columns {
            if {$j % 2} { lappend drains $c } else { lappend sources $c }
            incr j
        }
        lassign $dev($name,gate) gate_low gate_high
        set x_first [lindex $columns 0 0]
        set x_last [lindex $columns end 2]
        set x_gate [expr {$x_first - 0.55}]
        set x_side [expr {$x_last + 0.55}]
        set channel_up $k
        set channel_down [expr {$k - 1}]
        # gate line, joined to the previous device's where they share a gate
        if {[lsearch $shared_gates $name] >= 0} {
            rect metal1 [lindex $dev($previous,cols) 0 0] $gate_low $x_last $gate_high
        } else {
            rect metal1 [expr {$x_gate - 0.2}] $gate_low $x_last $gate_high
            rect metal1 [expr {$x_gate - 0.2}] [expr {$gate_low - 0.1}] [expr {$x_gate + 0.2}] [expr {$gate_high + 0.1}]
            set y_gate [expr {($gate_low + $gate_high) / 2.0}]
            via via1 [expr {$x_gate - 0.16}] [expr {$y_gate - 0.16}] [expr {$x_gate + 0.16}] [expr {$y_gate + 0.16}]
            stub $gate [expr {$gate_direction eq "u" ? $channel_up : $channel_down}] $x_gate $y_gate
        }
        # drains: up to the gate line for a diode, else a strap near the top
        set y2 [expr {$dev($name,top) - 0.2}]
        set y1 [expr {$y2 - 0.4}]
        if {$drain eq $gate} {
            foreach c $drains { rect metal1 [lindex $c 0] [lindex $c 3] [lindex $c 2] $gate_high }
        } elseif {$drain_direction eq "u"} {
            strap [lindex $drains 0 0] [lindex $drains end 2] [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $drains
            stub $drain $channel_up [center_x [lindex $drains [expr {[llength $drains] / 2}]]] $y2
        } else {
            strap [lindex $drains 0 0] [expr {$x_side + 0.2}] [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $drains
            stub $drain $channel_down $x_side $y1
        }
        # sources: down to the ring, or a strap near the bottom
        set y1 [expr {$dev($name,bottom) + 0.2}]
        set y2 [expr {$y1 + 0.4}]
        if {$source eq "ring"} {
            foreach c $sources {
                rect metal1 [lindex $c 0] [lindex $dev($name,ring) 0] [lindex $c 2] [expr {[lindex $c 1] + 0.5}]
            }
        } elseif {$source_direction eq "d"} {
            strap [lindex $sources 0 0] [lindex $sources end 2] [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $sources
            stub $source $channel_down [center_x [lindex $sources 0]] $y1
        } else {
            strap [lindex $sources 0 0] [expr {$x_side + 0.2}] [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $sources
            stub $source $channel_up $x_side $y2
        }
        set previous $name
    }
    incr k
}

# TRACKS AND TRUNKS
# A net with tracks in several channels gets a trunk; every track runs from its first stub to its
# trunk, or to its last stub.
set trunk_nets {}
foreach s $stubs {
    set net [lindex $s 0]
    lappend channels_of($net) [lindex $s 1]
}
foreach net [lsort [array names channels_of]] {
    if {[llength [lsort -unique $channels_of($net)]] > 1} { lappend trunk_nets $net }
}
set x_vdd [expr {$row_right + 1.0}]
set x_trunk0 [expr {$x_vdd + 1.5}]
set j 0
foreach net $trunk_nets {
    set x_trunk($net) [expr {$x_trunk0 + $j * $trunk_pitch}]
    incr j
}
for {set k -1} {$k < [llength $rows]} {incr k} {
    foreach net $order($k) {
        set xs {}
        foreach s $stubs { if {[lindex $s 0] eq $net && [lindex $s 1] == $k} { lappend xs [lindex $s 2] } }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[info exists x_trunk($net)]} {
            set x2 $x_trunk($net)
            via via2 [expr {$x2 - 0.2}] [expr {$track($k,$net) - 0.2}] [expr {$x2 + 0.2}] [expr {$track($k,$net) + 0.2}]
            lappend trunk_ends($net) $track($k,$net)
        }
        if {$net eq "VDD"} { set x2 $x_vdd }
        rect metal3 [expr {$x1 - 0.3}] [expr {$track($k,$net) - 0.26}] [expr {$x2 + 0.3}] [expr {$track($k,$net) + 0.26}]
        set track_span($k,$net) [list [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
    }
}
foreach net $trunk_nets {
    set x $x_trunk($net)
    set low [tcl::mathfunc::min {*}$trunk_ends($net)]
    set high [tcl::mathfunc::max {*}$trunk_ends($net)]
    rect metal2 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    netlabel $net metal2 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
}

# RINGS AND SUPPLIES
# Each row's ring strips on one metal1 rail; the NMOS rails meet on VSS at the left, the PMOS rails
# and the VDD track on VDD at the right. Each PMOS row has one well.
set x_vss 0.3
set k 0
foreach row $rows supply $supplies {
    lassign $dev([lindex $row 0 0],ring) a b
    set rail($k) [list $a $b]
    if {$supply eq "VSS"} {
        rect metal1 $x_vss $a $right($k) $b
        lappend vss_rails $k
    } else {
        rect metal1 [lindex $dev([lindex $row 0 0],bbox) 0] $a [expr {$x_vdd + 0.3}] $b
        lappend vdd_rails $k
        lassign $dev([lindex $row 0 0],bbox) a b
        set top 0
        foreach device $row { set top [expr {max($top, [lindex $dev([lindex $device 0],bbox) 3])}] }
        rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$right($k) + 0.4}] [expr {$top + 0.4}]
    }
    incr k
}
set vss_low [lindex $rail([lindex $vss_rails 0]) 0]
set vss_high [lindex $rail([lindex $vss_rails end]) 1]
rect metal1 $x_vss $vss_low [expr {$x_vss + 0.6}] $vss_high
pin VSS metal1 $x_vss $vss_low [expr {$x_vss + 0.6}] $vss_high
set y_vdd_track $track(0,VDD)
set vdd_high [lindex $rail([lindex $vdd_rails end]) 1]
rect metal1 [expr {$x_vdd - 0.3}] [expr {$y_vdd_track - 0.3}] [expr {$x_vdd + 0.3}] $vdd_high
via via2 [expr {$x_vdd - 0.2}] [expr {$y_vdd_track - 0.2}] [expr {$x_vdd + 0.2}] [expr {$y_vdd_track + 0.2}]
via via1 [expr {$x_vdd - 0.2}] [expr {$y_vdd_track - 0.2}] [expr {$x_vdd + 0.2}] [expr {$y_vdd_track + 0.2}]
pin VDD metal1 [expr {$x_vdd - 0.3}] [expr {$y_vdd_track - 0.3}] [expr {$x_vdd + 0.3}] $vdd_high

# PORTS AND PROBED NETS
foreach {net k} {VBN -1 INP -1 INN -1 HIT 2} {
    lassign $track_span($k,$net) x1 x2
    pin $net metal3 $x1 [expr {$track($k,$net) - 0.26}] $x2 [expr {$track($k,$net) + 0.26}]
}
foreach {net k} {GP 0 GN 0 IDLE 1 FIRE 1 SWING 2} {
    lassign $track_span($k,$net) x1 x2
    netlabel $net metal3 $x1 [expr {$track($k,$net) - 0.26}] $x2 [expr {$track($k,$net) + 0.26}]
}

# OUTPUT
select top cell
writeall force
gds write d2c.gds
quit -noprompt
