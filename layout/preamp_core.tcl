# SIZES
# Every device size is here and nowhere else; positions follow from them.
set m1_w 10;      set m1_l 0.25;  set m1_nf 40       ;# M1, finger width
set m4_w 10;      set m4_l 0.25;  set m4_nf 24       ;# M4, finger width
set unit_w 14;    set unit_l 0.42                    ;# M2, M3 and dummy units, two fingers each
set rs3_w 5.73;   set rs3_l 2.2                      ;# mirror source resistors
set ib_w 22;      set ib_l 1                         ;# IB1 and IB2 unit, one finger
set cas_w 20;     set cas_l 0.35                     ;# cascode unit, two fingers
set ib1_units 5;  set ib2_units 28
set rd_w 1.41;    set rd_l 3.41                      ;# IB1 and IB2 source resistors, one a finger
set rc_w 2.85;    set rc_l 63
set r1_w 2.85;    set r1_l 19.8
set rs_w 0.69;    set rs_l 1.5
set mcl_w 6;      set mcl_l 0.15;  set mcl_nf 4      ;# IVOUT clamp, finger width
set cc_side 25;   set cb1_side 22.5                  ;# four units each
set cbp_side 30;  set c1_side 27.4;  set c2_side 5;  set c3_side 2   ;# C3 at the least, the first pair's gates hold PRE's pole
set cmd_side 14.8
set cvcas_side 20
set rfb1_w 0.35;  set rfb1_l 100                     ;# VB1 filter
# The replica's sizes equal the originals' but are set apart, so that each copy can be trimmed alone.
set m4_replica_w 10;    set m4_replica_l 0.25;  set m4_replica_nf 24
set r1_replica_w 2.85;  set r1_replica_l 19.8
set rs_replica_w 0.69;  set rs_replica_l 1.5
set mcl_replica_w 6;    set mcl_replica_l 0.15;  set mcl_replica_nf 4
set c1_replica_side 27.4;  set c2_replica_side 5;  set c3_replica_side 2

# SPACING
set gap 1.2          ;# between device rings
set channel 3.0      ;# routing channel between blocks
set strap 1.2        ;# height of an m2 strap

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# The coupling network's taps, drawn alike for the network and its replica: the foot of Rs out to the
# AC riser at x_ac and the output from the head of Rs to its riser at x_out. Returns the heights of
# both.
proc coupling_taps {rs ac_net x_ac out_net x_out} {
    global dev
    lassign $dev($rs,minus) a b c d
    set y_ac [expr {($b + $d) / 2.0}]
    via via1 [expr {[mid_x $rs] - 0.3}] [expr {$y_ac - 0.3}] [expr {[mid_x $rs] + 0.3}] [expr {$y_ac + 0.3}]
    rect metal2 [expr {[mid_x $rs] - 0.5}] [expr {$y_ac - 0.5}] [expr {$x_ac + 0.5}] [expr {$y_ac + 0.5}]
    netlabel $ac_net metal2 [expr {$x_ac - 0.5}] [expr {$y_ac - 0.5}] [expr {$x_ac + 0.5}] [expr {$y_ac + 0.5}]

    lassign $dev($rs,plus) a b c d
    set y_out [expr {($b + $d) / 2.0}]
    rect metal1 [expr {[mid_x $rs] - 0.5}] [expr {$y_out - 0.5}] [expr {$x_out + 0.5}] [expr {$y_out + 0.5}]
    pin $out_net metal1 [expr {$x_out - 0.5}] [expr {$y_out - 0.5}] [expr {$x_out + 0.5}] [expr {$y_out + 0.5}]
    return [list $y_ac $y_out]
}

# The IVOUT clamp and its copy alike, beside R1 and in parallel with it: drains on a metal2 strap and
# over R1 to its head, sources over to R1's middle and down it to R1's foot, the ring down beside R1
# to the substrate rail, the gate up to a via stack at y_gate for the VCL line. The clamp carries
# milliamps at a large charge, so its straps are short and wide.
proc clamp_taps {clamp r1 y_gate} {
    global dev
    gate_bar $clamp $clamp
    set x_last [lindex $dev($clamp,cols) end 2]
    set x_r1 [mid_x $r1]
    lassign [pair_columns $clamp] sources drains

    # The drains reach R1's head over its right edge, clear of the sources' drop at its middle and
    # of the gate's link left of the clamp, so R1 may end below the clamp as well as above it.
    lassign [strap_y $clamp 0 2] d_low d_high
    lassign $dev($r1,plus) a b c d
    set y_head [expr {($b + $d) / 2.0}]
    set x_head [expr {$c - 0.4}]
    strap [expr {$x_head - 0.3}] $x_last $d_low $d_high $drains
    rect metal2 [expr {$x_head - 0.3}] [expr {min($d_low, $y_head - 0.3)}] [expr {$x_head + 0.3}] [expr {max($d_high, $y_head + 0.3)}]
    via via1 [expr {$x_head - 0.3}] [expr {$y_head - 0.3}] [expr {$x_head + 0.3}] [expr {$y_head + 0.3}]

    lassign [strap_y $clamp 1 2] s_low s_high
    strap [expr {$x_r1 - 0.5}] $x_last $s_low $s_high $sources
    lassign $dev($r1,minus) a b c d
    set y_foot [expr {($b + $d) / 2.0}]
    via via1 [expr {$x_r1 - 0.3}] [expr {$y_foot - 0.3}] [expr {$x_r1 + 0.3}] [expr {$y_foot + 0.3}]
    rect metal2 [expr {$x_r1 - 0.5}] [expr {$y_foot - 0.5}] [expr {$x_r1 + 0.5}] $s_high

    set x_gate [mid_x $clamp]
    rect metal1 [expr {$x_gate - 0.5}] [lindex $dev($clamp,gate) 0] [expr {$x_gate + 0.5}] [expr {$y_gate + 0.5}]
    stack metal3 $x_gate $y_gate

    lassign $dev($clamp,ring) ring_low ring_high
    set x_link [lindex $dev($r1,bbox) 2]
    rect metal1 [expr {$x_link - 0.25}] [lindex $dev($r1,ring) 1] [expr {$x_link + 0.25}] $ring_high
    rect metal1 [expr {$x_link - 0.25}] $ring_low $x_last $ring_high
    return $x_gate
}

# C2 and its copy alike: the bottom plate down to the VDD rail at x_vdd, the top plate on metal4 over
# to the IVOUT riser at x_ivout, stacked down there; returns the height of the stack.
proc c2_taps {cap x_vdd x_ivout} {
    global dev vdd_high
    lassign $dev($cap,m3) a b c d
    rect metal3 [expr {$x_vdd - 0.5}] [expr {$b - 1.5}] [expr {$x_vdd + 0.5}] [expr {$b + 0.5}]
    rect metal1 [expr {$x_vdd - 0.5}] [expr {$b - 1.5}] [expr {$x_vdd + 0.5}] $vdd_high
    stack metal3 $x_vdd [expr {$b - 1.0}]
    lassign $dev($cap,top) e f g h
    rect metal4 [expr {$e - 1.0}] [expr {$f + 1.0}] [expr {$e + 1.0}] [expr {$f + 2.0}]
    rect metal4 [expr {$x_ivout - 0.5}] [expr {$f + 1.0}] [expr {$e + 1.0}] [expr {$f + 2.0}]
    stack metal4 $x_ivout [expr {$f + 1.5}]
    return [expr {$f + 1.5}]
}

# C3 and its copy alike: the bottom plate down to the VSS rail, the top plate over to the output's
# riser at x_out and up it to the output at y_out.
proc c3_taps {cap x_out y_out} {
    global dev ring_low ring_high
    lassign $dev($cap,m3) a b c d
    rect metal3 $a [expr {$ring_low - 0.5}] [expr {$a + 1.0}] $d
    stack metal3 [expr {$a + 0.5}] [expr {($ring_low + $ring_high) / 2.0}]
    set y_tab [top_tab $cap $x_out]
    rect metal1 [expr {$x_out - 0.5}] [expr {$y_tab - 0.5}] [expr {$x_out + 0.5}] [expr {$y_out + 0.5}]
}


# CELL
load preamp_core -force
box 0 0 0 0

set unit_params [list w $unit_w l $unit_l nf 2 botc 0 viagb 100]
set rs3_params [list w $rs3_w l $rs3_l viagb 100]
set m1_params [list w $m1_w l $m1_l nf $m1_nf botc 0 viagb 100]
set m4_params [list w $m4_w l $m4_l nf $m4_nf botc 0 viagb 100]
set ib_params [list w $ib_w l $ib_l nf 1 botc 0 viagb 100]
set cas_params [list w $cas_w l $cas_l nf 2 botc 0 viagb 100]
set rc_params [list w $rc_w l $rc_l viagb 100]
set r1_params [list w $r1_w l $r1_l viagb 100]
set rs_params [list w $rs_w l $rs_l viagb 100]
set mcl_params [list w $mcl_w l $mcl_l nf $mcl_nf botc 0 viagb 100]
set rd_params [list w $rd_w l $rd_l viagb 100]
set rfb1_params [list w $rfb1_w l $rfb1_l viagb 100]

lassign [device_size sky130_fd_pr__nfet_01v8_lvt $unit_params] unit_width unit_height
lassign [device_size [res_gen $rs3_w] $rs3_params] rs3_width rs3_height
lassign [device_size [res_gen $rc_w] $rc_params] rc_width rc_height
lassign [device_size sky130_fd_pr__nfet_01v8_lvt $m1_params] m1_width m1_height
lassign [device_size sky130_fd_pr__nfet_01v8_lvt $m4_params] m4_width m4_height
lassign [device_size [res_gen $rd_w] $rd_params] rd_width rd_height
lassign [device_size [res_gen $rfb1_w] $rfb1_params] rfb1_width rfb1_height

# FLOORPLAN
set x_rfb1 1.0                                         ;# Rfb1 on the left edge
set x_rc [expr {$x_rfb1 + $rfb1_width + $gap}]        ;# Rc beside it
set x_vss [expr {$x_rc + $rc_width + 0.8}]            ;# VSS riser
set x_yd [expr {$x_rc + $rc_width + $channel}]        ;# YD riser
set x_p1 [expr {$x_yd + 1.5}]                         ;# P1 riser
set x_left [expr {$x_p1 + $channel}]                  ;# left edge of the transistor rows
set pitch [expr {max($unit_width, $rs3_width) + $gap}]
set y_rs3 2.0
set y_unit [expr {$y_rs3 + $rs3_height + $channel}]
set y_m1 [expr {$y_unit + $unit_height + $channel}]

# MIRROR ROW
# Dummy, three M3 units, M2, three M3 units, dummy, each above its own source resistor.
set row {MD1 M3A M3B M3C M2 M3D M3E M3F MD2}
for {set k 0} {$k < 9} {incr k} {
    set inst [lindex $row $k]
    set center [expr {$x_left + ($k + 0.5) * $pitch}]
    mos $inst sky130_fd_pr__nfet_01v8_lvt [expr {$center - $unit_width / 2.0}] $y_unit $unit_params
    if {$k > 0 && $k < 8} {
        resistor R$inst [res_gen $rs3_w] [expr {$center - $rs3_width / 2.0}] $y_rs3 $rs3_params
    }
}
set x_row_end [expr {$x_left + 9 * $pitch}]

# substrate rails of both rows, joined through the dummy columns
lassign $dev(RM3A,ring) - ring_low - ring_high
rect metal1 $x_left $ring_low $x_row_end $ring_high
set vss_rail_low $ring_low
set vss_rail_high $ring_high
lassign $dev(MD1,ring) unit_ring_low unit_ring_high
rect metal1 $x_left $unit_ring_low $x_row_end $unit_ring_high
foreach inst {MD1 MD2} {
    short_device $inst
    rect metal1 [expr {[cx $inst 1] - 0.5}] $ring_low [expr {[cx $inst 1] + 0.5}] $unit_ring_high
}

# source straps down to the resistors, resistor ends to the rail
foreach inst [lrange $row 1 7] {
    set y1 [expr {$dev($inst,bottom) + 0.3}]
    strap [lindex [col $inst 0] 0] [lindex [col $inst 2] 2] $y1 [expr {$y1 + $strap}] [list [col $inst 0] [col $inst 2]]
    lassign $dev(R$inst,plus) a b c d
    set x [cx $inst 1]
    rect metal2 [expr {$x - 0.5}] [expr {$b + 0.3}] [expr {$x + 0.5}] [expr {$y1 + $strap}]
    via via1 [expr {$x - 0.3}] [expr {$b + 0.4}] [expr {$x + 0.3}] [expr {$d - 0.3}]
    lassign $dev(R$inst,minus) a b c d
    rect metal1 $a $ring_low $c $d
    netlabel S[string range $inst 1 end] metal2 [expr {$x - 0.5}] [expr {$y1}] [expr {$x + 0.5}] [expr {$y1 + $strap}]
}

# MD strap on the M3 drains, IN riser from M2's drain
lassign [strap_y M3A 1 3] md_low md_high
set md_columns {}
foreach inst {M3A M3B M3C M3D M3E M3F} { lappend md_columns [col $inst 1] }
set x_md [expr {$x_row_end + 1.0}]
strap [lindex [col M3A 0] 0] [expr {$x_md + 0.5}] $md_low $md_high $md_columns
netlabel MD metal2 [expr {[cx M3A 1] - 0.2}] $md_low [expr {[cx M3A 1] + 0.2}] $md_high
set x_in [cx M2 1]
column_via [col M2 1] [expr {$dev(M2,top) - 0.9}] [expr {$dev(M2,top) - 0.3}]

# YG gate line
gate_bar M3A M3F
lassign $dev(M3A,gate) a b
pin YG metal1 [cx M3C 1] $a [cx M3D 1] $b

# M1 AND M4
set x_m1 [expr {$x_in - $m1_width / 2.0}]
mos M1 sky130_fd_pr__nfet_01v8_lvt $x_m1 $y_m1 $m1_params
set x_m4 [expr {$x_m1 + $m1_width + $channel}]
mos M4 sky130_fd_pr__nfet_01v8_lvt $x_m4 $y_m1 $m4_params

# short, wide straps: sources on even columns, drains on odd
foreach inst {M1 M4} {
    lassign [pair_columns $inst] even odd
    set first [lindex $dev($inst,cols) 0 0]
    set last [lindex $dev($inst,cols) end 2]
    lassign [strap_y $inst 1 2] s_low s_high
    lassign [strap_y $inst 0 2] d_low d_high
    set source($inst) [list $first $s_low $last $s_high]
    set drain($inst) [list $first $d_low $last $d_high]
    strap $first $last $s_low $s_high $even
    strap $first $last $d_low $d_high $odd
    gate_bar $inst $inst
}
lassign $source(M1) a b c d
rect metal2 [expr {$x_in - 0.5}] [expr {$dev(M2,top) - 1.0}] [expr {$x_in + 0.5}] $d
pin IN metal2 [expr {$x_in - 0.5}] $b [expr {$x_in + 0.5}] $d
lassign $dev(M1,gate) a b
netlabel VB1F metal1 [expr {$x_in - 1.0}] $a [expr {$x_in + 1.0}] $b
lassign $dev(M4,gate) a b
pin VCAS metal1 [expr {[mid_x M4] - 1.0}] $a [expr {[mid_x M4] + 1.0}] $b

# M1 and M4 substrate rail, down to the left dummy
lassign $dev(M1,ring) a b
rect metal1 [expr {[cx MD1 1] - 0.5}] $a [lindex $dev(M4,cols) end 2] $b
rect metal1 [expr {[cx MD1 1] - 0.5}] $unit_ring_low [expr {[cx MD1 1] + 0.5}] $b

# MD from the mirror to M4's source
lassign $source(M4) a b c d
rect metal2 [expr {$x_md - 0.5}] $md_low [expr {$x_md + 0.5}] $d
rect metal2 $c $b [expr {$x_md + 0.5}] $d

# PMOS ROWS
# IB1 and IB2 units interleaved in one row, their cascodes likewise in the row below, dummies at both ends.
set units [expr {$ib1_units + $ib2_units}]
set ib1_slots {}
for {set j 0} {$j < $ib1_units} {incr j} {
    lappend ib1_slots [expr {round(($j + 0.5) * $units / double($ib1_units) - 0.5)}]
}
lassign [device_size sky130_fd_pr__pfet_01v8_lvt $cas_params] cas_width cas_height
lassign [device_size sky130_fd_pr__pfet_01v8_lvt $ib_params] ib_width ib_height
set y_cas [expr {$y_m1 + max($m1_height, $m4_height) + 2 * $channel}]
set y_ib [expr {$y_cas + $cas_height + $channel}]
set cas_row {}; set ib_row {}
set ib_pitch [expr {$ib_width + 0.6}]
for {set k 0} {$k < $units + 2} {incr k} {
    mos C$k sky130_fd_pr__pfet_01v8_lvt [expr {$x_left + $k * ($cas_width + 0.6)}] $y_cas $cas_params
    mos B$k sky130_fd_pr__pfet_01v8_lvt [expr {$x_left + $k * $ib_pitch}] $y_ib $ib_params
}
set last [expr {$units + 1}]
set x_pmos_end [expr {$x_left + ($units + 2) * (max($cas_width, $ib_width) + 0.6)}]
set x_p2 [expr {$x_pmos_end + 1.5}]
set x_mdc [expr {$x_p2 + 1.5}]

# one well, well rails, dummies shorted to VDD
lassign $dev(C0,bbox) a b c d
lassign $dev(B$last,bbox) e f g h
rect nwell [expr {$a - 0.6}] [expr {$b - 0.6}] [expr {max($c, $g) + 0.6}] [expr {$h + 0.6}]
foreach row {C B} {
    lassign $dev(${row}0,ring) a b
    rect metal1 [lindex $dev(${row}0,bbox) 0] $a [lindex $dev(${row}$last,bbox) 2] $b
    short_device ${row}0
    short_device ${row}$last
}
foreach k [list 0 $last] {
    rect metal1 [lindex [col C$k 0] 0] [lindex $dev(C$k,ring) 0] [lindex [col C$k end] 2] [lindex $dev(B$k,ring) 1]
}
lassign $dev(B0,ring) vdd_low vdd_high
pin VDD metal1 [lindex [col B0 0] 0] $vdd_low [lindex [col B0 1] 2] $vdd_high

# cascode straps from the top: P1, P2, MD, YD
set slot_net {}
for {set k 1} {$k <= $units} {incr k} {
    lappend slot_net [expr {[lsearch $ib1_slots [expr {$k - 1}]] >= 0 ? 1 : 2}]
}
foreach {index name} {0 P1 1 P2 2 MDC 3 YDC} { set cas_strap($name) [strap_y C1 $index 4] }
set p1_sources {}; set p2_sources {}; set yd_drains {}; set md_drains {}
for {set k 1} {$k <= $units} {incr k} {
    if {[lindex $slot_net [expr {$k - 1}]] == 1} {
        lappend p1_sources [col C$k 0] [col C$k 2]; lappend yd_drains [col C$k 1]
    } else {
        lappend p2_sources [col C$k 0] [col C$k 2]; lappend md_drains [col C$k 1]
    }
}
set x_first [lindex [col C1 0] 0]
set x_last [lindex [col C$units 2] 2]
lassign $cas_strap(P1) a b; strap [expr {$x_p1 - 0.5}] $x_last $a $b $p1_sources
lassign $cas_strap(P2) a b; strap $x_first [expr {$x_p2 + 0.5}] $a $b $p2_sources
lassign $cas_strap(MDC) a b; strap $x_first [expr {$x_mdc + 0.5}] $a $b $md_drains
lassign $cas_strap(YDC) a b; strap [expr {$x_yd - 0.5}] $x_last $a $b $yd_drains
gate_bar C1 C$units
lassign $dev(C1,gate) a b
pin VBPC metal1 [expr {$x_first + 2.0}] $a [expr {$x_first + 4.0}] $b

# current source straps: SD1 and SD2 on the sources, P1 and P2 on the drains
foreach {index name} {0 SD1 1 SD2 2 P1 3 P2} { set ib_strap($name) [strap_y B1 $index 4] }
set p1_drains {}; set p2_drains {}; set sd1_sources {}; set sd2_sources {}
for {set k 1} {$k <= $units} {incr k} {
    if {[lindex $slot_net [expr {$k - 1}]] == 1} {
        lappend p1_drains [col B$k 1]; lappend sd1_sources [col B$k 0]
    } else {
        lappend p2_drains [col B$k 1]; lappend sd2_sources [col B$k 0]
    }
}
set x_first_ib [lindex [col B1 0] 0]
set x_last_ib [lindex [col B$units 1] 2]
foreach name {SD1 SD2} sources [list $sd1_sources $sd2_sources] {
    lassign $ib_strap($name) a b
    strap $x_first_ib $x_last_ib $a $b $sources
    netlabel $name metal2 $x_first_ib $a [expr {$x_first_ib + 1.0}] $b
}
lassign $ib_strap(P1) a b; strap [expr {$x_p1 - 0.5}] $x_last_ib $a $b $p1_drains
netlabel P1 metal2 [expr {$x_p1 - 0.5}] $a [expr {$x_p1 + 0.5}] $b
lassign $ib_strap(P2) a b; strap $x_first_ib [expr {$x_p2 + 0.5}] $a $b $p2_drains
netlabel P2 metal2 [expr {$x_p2 - 0.5}] $a [expr {$x_p2 + 0.5}] $b
gate_bar B1 B$units
lassign $dev(B1,gate) a b
pin VBP metal1 [expr {$x_first_ib + 2.0}] $a [expr {$x_first_ib + 4.0}] $b

# risers: P1 and YD on the left, P2 and MD on the right
lassign $cas_strap(P1) a b; lassign $ib_strap(P1) c d
rect metal2 [expr {$x_p1 - 0.5}] $a [expr {$x_p1 + 0.5}] $d
lassign $cas_strap(P2) a b; lassign $ib_strap(P2) c d
rect metal2 [expr {$x_p2 - 0.5}] $a [expr {$x_p2 + 0.5}] $d
lassign $cas_strap(MDC) a b
lassign $source(M4) e f g h
via via1 [expr {$x_mdc - 0.3}] [expr {$a + 0.1}] [expr {$x_mdc + 0.3}] [expr {$b - 0.1}]
via via1 [expr {$x_mdc - 0.3}] [expr {$f + 0.1}] [expr {$x_mdc + 0.3}] [expr {$h - 0.1}]
rect metal1 [expr {$x_mdc - 0.3}] $f [expr {$x_mdc + 0.3}] $b
rect metal2 $g $f [expr {$x_mdc + 0.5}] $h
lassign $cas_strap(YDC) a b
lassign $drain(M1) e f g h
rect metal2 [expr {$x_yd - 0.5}] $f [expr {$x_yd + 0.5}] $b
rect metal2 [expr {$x_yd - 0.5}] $f $e $h
pin YD metal2 [expr {$x_yd - 0.5}] $f [expr {$x_yd + 0.5}] $h

# SOURCE RESISTORS
# One unit above the source of each finger, so the row follows the fingers' interleaving, and a dummy
# above each dummy finger. Heads on a VDD bar, feet down to their sources on metal2, rings on a VSS rail.
# The row lies under the Cc row, whose plates are on metal3 and metal4, so it costs no area.
set y_rd [expr {[lindex $dev(B0,bbox) 3] + 0.6 + $gap}]
set letters {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z AA AB}
array set used {1 0 2 0}
set rd_row {}
for {set k 0} {$k <= $last} {incr k} {
    if {$k == 0} {
        set inst RD_DUMMY1
    } elseif {$k == $last} {
        set inst RD_DUMMY2
    } else {
        set net [lindex $slot_net [expr {$k - 1}]]
        set inst RD$net[lindex $letters $used($net)]
        incr used($net)
    }
    lappend rd_row $inst
    resistor $inst [res_gen $rd_w] [expr {[cx B$k 0] - $rd_width / 2.0}] $y_rd $rd_params
}

# VSS rail on the rings, VDD bar on the heads
set rd_first [lindex $rd_row 0]
set rd_last [lindex $rd_row end]
lassign $dev($rd_first,ring) a b c d
rect metal1 [expr {$x_vss - 0.3}] $b [lindex $dev($rd_last,ring) 2] $d
lassign $dev($rd_first,plus) a b c d
rect metal1 $a $b [lindex $dev($rd_last,plus) 2] $d

# feet to the sources
for {set k 0} {$k <= $last} {incr k} {
    set inst [lindex $rd_row $k]
    set x [cx B$k 0]
    lassign $dev($inst,minus) a b c d
    set y_foot [expr {($b + $d) / 2.0}]
    via via1 [expr {$x - 0.16}] [expr {$y_foot - 0.3}] [expr {$x + 0.16}] [expr {$y_foot + 0.3}]
    if {$k == 0 || $k == $last} {
        # The dummies are shorted and carry VDD from their dummy fingers up to the bar.
        lassign $dev($inst,plus) a b c d
        set y_head [expr {($b + $d) / 2.0}]
        via via1 [expr {$x - 0.16}] [expr {$y_head - 0.3}] [expr {$x + 0.16}] [expr {$y_head + 0.3}]
        lassign $dev(B$k,gate) e f
        set y_low [expr {($e + $f) / 2.0}]
        via via1 [expr {$x - 0.16}] [expr {$y_low - 0.16}] [expr {$x + 0.16}] [expr {$y_low + 0.16}]
        rect metal2 [expr {$x - 0.25}] [expr {$y_low - 0.3}] [expr {$x + 0.25}] [expr {$y_head + 0.3}]
    } else {
        set y_low [expr {$dev(B$k,top) - 0.9}]
        column_via [col B$k 0] $y_low [expr {$dev(B$k,top) - 0.3}]
        rect metal2 [expr {$x - 0.25}] $y_low [expr {$x + 0.25}] [expr {$y_foot + 0.3}]
    }
}

# RC AND THE LEFT EDGE
# Rc runs up beside Rfb1: YD at its foot, YC at its head under the Cc row.
resistor RC [res_gen $rc_w] $x_rc $y_m1 $rc_params
lassign $dev(RC,minus) a b c d
set y_rc_foot [expr {($b + $d) / 2.0}]
via via1 [expr {($a + $c) / 2.0 - 0.3}] [expr {$y_rc_foot - 0.3}] [expr {($a + $c) / 2.0 + 0.3}] [expr {$y_rc_foot + 0.3}]
rect metal2 [expr {($a + $c) / 2.0 - 0.5}] [expr {$y_rc_foot - 0.5}] [expr {$x_yd + 0.5}] [expr {$y_rc_foot + 0.5}]
rect metal2 [expr {$x_yd - 0.5}] [expr {$y_rc_foot - 0.5}] [expr {$x_yd + 0.5}] [lindex $drain(M1) 3]
lassign $dev(RC,ring) a b c d
rect metal1 $a $b [expr {$x_vss + 0.3}] $d
lassign $dev(RM3A,ring) a ring_low c ring_high
rect metal1 [expr {$x_vss - 0.3}] $ring_low $x_left $ring_high
resistor RFB1 [res_gen $rfb1_w] $x_rfb1 $y_rs3 $rfb1_params
lassign $dev(RFB1,ring) a b c d
rect metal1 $a $b $x_vss $d
pin VSS metal1 [expr {$x_vss - 0.3}] $ring_low $x_left $ring_high

# RIGHT COLUMN
# R1 from VDD to IVOUT, Rs from AC to PRE beside it and the clamp MCL above Rs.
set x_ivout [expr {$x_mdc + 2.0}]
set x_column [expr {$x_ivout + $channel}]
resistor R1 [res_gen $r1_w] $x_column $y_m1 $r1_params
resistor RS [res_gen $rs_w] [expr {[lindex $dev(R1,bbox) 2] + $gap}] $y_m1 $rs_params
mos MCL sky130_fd_pr__nfet_01v8_lvt [lindex $dev(RS,bbox) 0] [expr {[lindex $dev(RS,bbox) 3] + $gap}] $mcl_params
set x_pre [expr {max([lindex $dev(RS,bbox) 2], [lindex $dev(MCL,bbox) 2]) + $channel}]
set x_ac [expr {$x_pre + 2.0}]

# substrate rail under the column, joined to M4's
lassign $dev(M4,ring) b d
lassign $dev(RS,ring) e f g h
rect metal1 [lindex $dev(M4,cols) end 2] $f $g $h

# IVOUT: M4 drain over to R1's middle, where the clamp's sources come down to R1's foot
lassign $drain(M4) a b c d
rect metal2 $c $b [expr {[mid_x R1] + 0.5}] $d
netlabel IVOUT metal2 [expr {$c + 0.5}] $b [expr {$c + 1.5}] $d
set y_vcl [expr {[lindex $dev(MCL,gate) 1] + 1.5}]
set x_vcl [clamp_taps MCL R1 $y_vcl]

# AC and PRE at the foot and head of Rs
lassign [coupling_taps RS AC $x_ac PRE $x_pre] y_ac y_pre

# VDD: the well rail of the current sources out to R1's head
lassign $dev(B0,ring) vdd_low vdd_high
lassign $dev(R1,plus) a b c d
set x_vdd [expr {[mid_x R1]}]
rect metal1 [lindex $dev(B$last,bbox) 2] $vdd_low [expr {$x_vdd + 0.5}] $vdd_high
rect metal1 [expr {$x_vdd - 0.5}] $b [expr {$x_vdd + 0.5}] $vdd_high

# CAPACITORS
# Cb1 over the mirror and its resistors, CVCAS over M4, Cbp and C1 over the current sources, Cc above
# the transistors, C2 above the right column and C3 at its foot.
lassign [mim_size $cb1_side] cb1_width cb1_height
set y_cb1 [expr {$ring_high + 1.5}]
mim_row CB1 4 $cb1_side $x_left [expr {$y_cb1 + 1.5}]
lassign $dev(CB1,bottom) a b c d
set x_tap [cx MD1 1]
stack metal3 $x_tap [expr {($ring_low + $ring_high) / 2.0}]
rect metal3 [expr {$x_tap - 0.5}] [expr {($ring_low + $ring_high) / 2.0 - 0.5}] [expr {$x_tap + 0.5}] $d
lassign $dev(CB1,bar) a b c d
lassign $dev(M1,gate) e f
set x_vb1 [expr {$x_in + 3.0}]
rect metal4 [expr {$x_vb1 - 0.5}] $b [expr {$x_vb1 + 0.5}] [expr {$f + 0.9}]
rect metal1 [expr {$x_vb1 - 0.5}] $e [expr {$x_vb1 + 0.5}] [expr {$f + 0.9}]
stack metal4 $x_vb1 [expr {$f + 0.4}]

lassign [mim_size $cbp_side] cbp_width cbp_height
set x_cbp [expr {$x_left + 0.3 * ($x_pmos_end - $x_left)}]
set y_cbp [expr {$vdd_high - $cbp_height / 2.0}]
mim CBP $x_cbp $y_cbp $cbp_side
lassign $dev(CBP,m3) a b c d
set y_vdd [expr {($vdd_low + $vdd_high) / 2.0}]
# The VDD plate comes down over the shorted dummy, where no drain reaches the rail.
set x_dummy [mid_x B0]
rect metal3 [expr {$x_dummy - 0.5}] [expr {$y_vdd - 0.5}] [expr {$a + 0.5}] [expr {$y_vdd + 0.5}]
stack metal3 $x_dummy $y_vdd
lassign $dev(CBP,top) a b c d
lassign $dev(B1,gate) e f
# The stack down to the gate line sits midway between two source drops of the resistor row.
set slot [expr {int((($a + $c) / 2.0 - [cx B0 0]) / $ib_pitch)}]
set x_vbp [expr {[cx B$slot 0] + $ib_pitch / 2.0}]
rect metal4 [expr {$x_vbp - 0.5}] [expr {$d - 1.0}] [expr {$x_vbp + 0.5}] [expr {$f + 0.9}]
rect metal1 [expr {$x_vbp - 0.5}] $e [expr {$x_vbp + 0.5}] [expr {$f + 0.9}]
stack metal4 $x_vbp [expr {$f + 0.4}]

# Cc row above everything, YC down to the head of Rc, VSS down the left edge
set y_band [expr {[lindex $dev(B0,bbox) 3] + 2.5}]
mim_row CC 4 $cc_side $x_left [expr {$y_band + 1.5}]
lassign $dev(RC,plus) a b c d
set x_yc [expr {($a + $c) / 2.0}]
set y_yc [expr {($b + $d) / 2.0}]
lassign $dev(CC,bar) e f g h
rect metal4 [expr {$x_yc - 0.5}] [expr {$y_yc - 0.5}] [expr {$x_yc + 0.5}] $h
rect metal4 [expr {$x_yc - 0.5}] $f $e $h
stack metal4 $x_yc $y_yc
netlabel YC metal4 [expr {$x_yc - 0.5}] $f [expr {$x_yc + 0.5}] $h
lassign $dev(CC,bottom) a b c d
rect metal3 [expr {$x_vss - 0.5}] $b $a $d
stack metal3 $x_vss [expr {($b + $d) / 2.0}]
rect metal1 [expr {$x_vss - 0.3}] $ring_low [expr {$x_vss + 0.3}] [expr {($b + $d) / 2.0}]

# C1 beside Cbp: IVOUT plate out to the IVOUT riser, AC plate over the top to the AC riser
lassign [mim_size $c1_side] c1_width c1_height
set x_c1 [expr {[lindex $dev(CBP,m3) 2] + $channel}]
mim CAP1 $x_c1 $y_cbp $c1_side
lassign $dev(CAP1,m3) a b c d
set y_c1_tab [expr {$b + 4.0}]
rect metal3 $c [expr {$y_c1_tab - 0.5}] [expr {$x_ivout + 0.5}] [expr {$y_c1_tab + 0.5}]
stack metal3 $x_ivout $y_c1_tab
set y_tab [top_tab CAP1 $x_ac]
rect metal2 [expr {$x_ac - 0.5}] [expr {$y_ac - 0.5}] [expr {$x_ac + 0.5}] $y_tab
set y_ivout_top $y_c1_tab

# CAP2 above the right column: IVOUT plate on top, VDD plate below
# Its VDD plate is metal3, so it also clears the VCL line, which a short R1 would leave above it.
lassign [mim_size $c2_side] c2_width c2_height
set y_c2 [expr {max([lindex $dev(R1,bbox) 3], $y_vcl + 0.5) + $channel}]
mim CAP2 $x_column $y_c2 $c2_side
set y_ivout_tab [c2_taps CAP2 $x_vdd $x_ivout]
# The two plates' stacks land close together on the riser, so their metal1 pads are joined.
rect metal1 [expr {$x_ivout - 0.3}] [expr {min($y_ivout_top, $y_ivout_tab)}] [expr {$x_ivout + 0.3}] [expr {max($y_ivout_top, $y_ivout_tab)}]
rect metal2 [expr {$x_ivout - 0.5}] [lindex $drain(M4) 1] [expr {$x_ivout + 0.5}] [expr {max($y_ivout_top, $y_ivout_tab)}]

# C3 at the foot of the column: PRE plate up to Rs's head on metal1, VSS plate to the bottom rail
lassign [mim_size $c3_side] c3_width c3_height
mim CAP3 $x_column [expr {$ring_high + 2.0}] $c3_side
rect metal1 $x_row_end $ring_low [expr {$x_column + 1.0}] $ring_high
c3_taps CAP3 $x_pre $y_pre

# CVCAS over M4 from Cb1's bar up: VSS plate to the substrate rail and VCAS plate to M4's gate, both
# down in the gap left of M4
lassign $dev(CB1,bar) a b c d
mim CVCAS $x_m4 [expr {$d + 0.5}] $cvcas_side
lassign $dev(CVCAS,m3) a b c d
set x_vcas [expr {$x_m4 - $channel / 2.0}]
lassign $dev(M4,ring) e f
set y_rail [expr {($e + $f) / 2.0}]
rect metal3 [expr {$x_vcas - 0.5}] [expr {$y_rail - 0.5}] [expr {$a + 0.5}] [expr {$y_rail + 0.5}]
stack metal3 $x_vcas $y_rail
lassign $dev(CVCAS,top) e f g h
lassign $dev(M4,gate) a b
set y_vcas [expr {($a + $b) / 2.0}]
rect metal4 [expr {$x_vcas - 0.5}] [expr {$y_vcas - 0.5}] [expr {$e + 1.0}] [expr {$y_vcas + 0.5}]
stack metal4 $x_vcas $y_vcas
rect metal1 $x_vcas $a [lindex $dev(M4,cols) 0 0] $b

# VB1 FILTER
# Rfb1 runs up the left edge: VB1F from its foot to Cb1's top plates on metal4, the VB1 port at its head.
lassign $dev(RFB1,minus) a b c d
set x_rfb1_mid [mid_x RFB1]
set y_vb1f [expr {($b + $d) / 2.0}]
stack metal4 $x_rfb1_mid $y_vb1f
lassign $dev(CB1,bar) a b c d
rect metal4 [expr {$x_rfb1_mid - 0.5}] [expr {$y_vb1f - 0.5}] [expr {$x_rfb1_mid + 0.5}] $d
rect metal4 [expr {$x_rfb1_mid - 0.5}] $b $a $d
lassign $dev(RFB1,plus) a b c d
rect metal1 [expr {$x_rfb1_mid - 0.3}] $b [expr {$x_rfb1_mid + 0.3}] $d
pin VB1 metal1 [expr {$x_rfb1_mid - 0.3}] $b [expr {$x_rfb1_mid + 0.3}] $d

# REFERENCE REPLICA
# A copy of R1, MCL, C2, C1, Rs and C3 in a second column right of the first, with M4's copy held off
# below it: IVOUT_REPLICA and VSS risers on its left, REFERENCE and AC_REPLICA risers on its right,
# C2's copy above R1's, C1's copy above the first column and Cmd between them.
set x_ivout_replica [expr {$x_ac + 0.5 + $channel}]
set x_vss_replica [expr {$x_ivout_replica + 1.5}]
set x_replica [expr {$x_vss_replica + $channel}]
set m4_replica_params [list w $m4_replica_w l $m4_replica_l nf $m4_replica_nf botc 0 viagb 100]
set r1_replica_params [list w $r1_replica_w l $r1_replica_l viagb 100]
set rs_replica_params [list w $rs_replica_w l $rs_replica_l viagb 100]
set mcl_replica_params [list w $mcl_replica_w l $mcl_replica_l nf $mcl_replica_nf botc 0 viagb 100]
resistor R1_REPLICA [res_gen $r1_replica_w] $x_replica $y_m1 $r1_replica_params
resistor RS_REPLICA [res_gen $rs_replica_w] [expr {[lindex $dev(R1_REPLICA,bbox) 2] + $gap}] $y_m1 $rs_replica_params
mos MCL_REPLICA sky130_fd_pr__nfet_01v8_lvt [lindex $dev(RS_REPLICA,bbox) 0] [expr {[lindex $dev(RS_REPLICA,bbox) 3] + $gap}] $mcl_replica_params
mim CAP3_REPLICA $x_replica [expr {$ring_high + 2.0}] $c3_replica_side
mos M4_REPLICA sky130_fd_pr__nfet_01v8_lvt $x_replica [expr {[lindex $dev(CAP3_REPLICA,m3) 3] + $channel}] $m4_replica_params
set x_pre_replica [expr {max([lindex $dev(RS_REPLICA,bbox) 2], [lindex $dev(MCL_REPLICA,bbox) 2], [lindex $dev(M4_REPLICA,bbox) 2]) + $channel}]
set x_ac_replica [expr {$x_pre_replica + 2.0}]

# VSS riser from the bottom rail to the substrate rail under the resistors
rect metal1 [expr {$x_column + 1.0}] $ring_low [expr {$x_replica + 1.0}] $ring_high
lassign $dev(RS_REPLICA,ring) e f g h
rect metal1 [expr {$x_vss_replica - 0.3}] $f $g $h
rect metal1 [expr {$x_vss_replica - 0.3}] $ring_low [expr {$x_vss_replica + 0.3}] $h

# M4's copy: drains to the IVOUT_REPLICA riser, sources, gate and ring to the VSS riser
lassign [pair_columns M4_REPLICA] even odd
set first [lindex $dev(M4_REPLICA,cols) 0 0]
set last [lindex $dev(M4_REPLICA,cols) end 2]
lassign [strap_y M4_REPLICA 1 2] s_low s_high
lassign [strap_y M4_REPLICA 0 2] d_low d_high
strap [expr {$x_vss_replica - 0.3}] $last $s_low $s_high $even
via via1 [expr {$x_vss_replica - 0.3}] [expr {$s_low + 0.1}] [expr {$x_vss_replica + 0.3}] [expr {$s_high - 0.1}]
strap [expr {$x_ivout_replica - 0.5}] $last $d_low $d_high $odd
gate_bar M4_REPLICA M4_REPLICA
lassign $dev(M4_REPLICA,gate) a b
rect metal1 [expr {$x_vss_replica - 0.3}] $a $first $b
lassign $dev(M4_REPLICA,ring) a b
rect metal1 [expr {$x_vss_replica - 0.3}] $a $last $b

# IVOUT_REPLICA: R1's copy at its foot, the clamp's copy drawn as the clamp
lassign $dev(R1_REPLICA,minus) e f g h
set y_foot [expr {($f + $h) / 2.0}]
rect metal2 [expr {$x_ivout_replica - 0.5}] [expr {$y_foot - 0.5}] [expr {[mid_x R1_REPLICA] + 0.5}] [expr {$y_foot + 0.5}]
netlabel IVOUT_REPLICA metal2 [expr {$x_ivout_replica - 0.5}] [expr {$y_foot - 0.5}] [expr {$x_ivout_replica + 0.5}] [expr {$y_foot + 0.5}]
set x_vcl_replica [clamp_taps MCL_REPLICA R1_REPLICA $y_vcl]

# VCL on metal3 from the clamp's gate to its copy's
rect metal3 [expr {$x_vcl - 0.5}] [expr {$y_vcl - 0.5}] [expr {$x_vcl_replica + 0.5}] [expr {$y_vcl + 0.5}]
pin VCL metal3 [expr {$x_vcl + 2.0}] [expr {$y_vcl - 0.5}] [expr {$x_vcl + 3.0}] [expr {$y_vcl + 0.5}]

# AC_REPLICA and REFERENCE at the foot and head of Rs's copy
lassign [coupling_taps RS_REPLICA AC_REPLICA $x_ac_replica REFERENCE $x_pre_replica] y_ac_replica y_reference

# VDD: the rail carried on to the head of R1's copy
lassign $dev(R1_REPLICA,plus) a b c d
set x_vdd_replica [mid_x R1_REPLICA]
rect metal1 $x_vdd $vdd_low [expr {$x_vdd_replica + 0.5}] $vdd_high
rect metal1 [expr {$x_vdd_replica - 0.5}] $b [expr {$x_vdd_replica + 0.5}] $vdd_high

# C3's copy: REFERENCE plate up to the head of Rs's copy, VSS plate to the bottom rail
c3_taps CAP3_REPLICA $x_pre_replica $y_reference

# C2's copy above R1's: IVOUT_REPLICA plate on top, VDD plate below
mim CAP2_REPLICA $x_replica $y_c2 $c2_replica_side
c2_taps CAP2_REPLICA $x_vdd_replica $x_ivout_replica

# CMD above it: VDD plate down to the rail, MD plate on metal4 over the first column to the MD strap
lassign [mim_size $cmd_side] cmd_width cmd_height
set y_cmd [expr {$vdd_high + 1.5}]
mim CMD $x_replica $y_cmd $cmd_side
lassign $dev(CMD,m3) a b c d
set y_vdd [expr {($vdd_low + $vdd_high) / 2.0}]
rect metal3 [expr {$x_vdd_replica - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x_vdd_replica + 0.5}] [expr {$b + 0.5}]
stack metal3 $x_vdd_replica $y_vdd
set y_cmd_top $d
lassign $dev(CMD,top) e f g h
set y_md_route [expr {($f + $h) / 2.0}]
set x_md_drop [expr {$x_mdc + 0.8}]
lassign $cas_strap(MDC) md_strap_low md_strap_high
set y_md_strap [expr {($md_strap_low + $md_strap_high) / 2.0}]
rect metal4 [expr {$x_md_drop - 0.3}] [expr {$y_md_route - 0.5}] [expr {$e + 1.0}] [expr {$y_md_route + 0.5}]
rect metal4 [expr {$x_md_drop - 0.3}] [expr {$y_md_strap - 0.3}] [expr {$x_md_drop + 0.3}] [expr {$y_md_route + 0.5}]
via via3 [expr {$x_md_drop - 0.3}] [expr {$y_md_strap - 0.3}] [expr {$x_md_drop + 0.3}] [expr {$y_md_strap + 0.3}]
via via2 [expr {$x_md_drop - 0.3}] [expr {$y_md_strap - 0.3}] [expr {$x_md_drop + 0.3}] [expr {$y_md_strap + 0.3}]
rect metal2 [expr {$x_mdc}] $md_strap_low [expr {$x_md_drop + 0.36}] $md_strap_high

# C1's copy above the first column: IVOUT_REPLICA plate down to its riser, AC_REPLICA plate over the top
lassign $dev(CAP1,m3) a b c d
set y_c1_replica [expr {max($d + 3.0, $y_cmd_top + $channel)}]
# It keeps 1.5 um from the first column's edge, as Cc's last plate reaches past that edge on metal3.
mim CAP1_REPLICA [expr {$x_column + 1.5}] $y_c1_replica $c1_replica_side
lassign $dev(CAP1_REPLICA,m3) a b c d
rect metal3 [expr {$x_ivout_replica - 0.5}] [expr {$b - 1.5}] [expr {$x_ivout_replica + 0.5}] [expr {$b + 0.5}]
stack metal3 $x_ivout_replica [expr {$b - 1.0}]
rect metal2 [expr {$x_ivout_replica - 0.5}] $d_low [expr {$x_ivout_replica + 0.5}] [expr {$b - 1.0}]
set y_tab [top_tab CAP1_REPLICA $x_ac_replica]
rect metal2 [expr {$x_ac_replica - 0.5}] [expr {$y_ac_replica - 0.5}] [expr {$x_ac_replica + 0.5}] $y_tab

# AC PINS
# At the height of R1's head on the right edge: AC on metal3 across the replica column, AC_REPLICA on
# its riser below it.
set x_edge [expr {$x_ac_replica + 0.5}]
lassign $dev(R1,plus) a b c d
set y_ac_pin [expr {($b + $d) / 2.0}]
stack metal3 $x_ac $y_ac_pin metal2
rect metal3 [expr {$x_ac - 0.5}] [expr {$y_ac_pin - 0.5}] $x_edge [expr {$y_ac_pin + 0.5}]
pin AC metal3 [expr {$x_edge - 1.0}] [expr {$y_ac_pin - 0.5}] $x_edge [expr {$y_ac_pin + 0.5}]
pin AC_REPLICA metal2 [expr {$x_edge - 1.0}] [expr {$y_ac_pin - 3.0}] $x_edge [expr {$y_ac_pin - 2.0}]

# OUTPUT
select top cell
writeall force
gds write preamp_core.gds
quit -noprompt
