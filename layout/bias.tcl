# SIZES
set mirror_w 4.4;     set mirror_l 1                    ;# MPR MPB1 MPB2 MPVBN MPVBH, one finger
set cascode_w 8;      set cascode_l 0.35                ;# MCR MCVBN MCVBH, one finger
set source_w 0.69;    set source_l 10                   ;# RDR RDB1 RDB2 RDVBN RDVBH
set rb_w 0.69;        set rb_l 10                       ;# RB
set reference_w 4;    set reference_l 2                 ;# MNIA MNIB MNRA MNRB, one finger
set refcas_w 10;      set refcas_l 0.5                  ;# MNIC MNRC, one finger
set diode_w 2;        set diode_l 0.5                   ;# MDVBNA MDVBNB MDVBHA MDVBHB, one finger
set vb1_w 16;         set vb1_l 0.25;    set vb1_nf 2   ;# MR1
set vcas_w 24;        set vcas_l 0.25;   set vcas_nf 2  ;# MR4
set degen_w 0.69;     set degen_l 55                    ;# RR1
set rr4_l 57                                            ;# RR4, MD 19 mV above IN
set cap_side 20                                         ;# CBC and CBV

# SPACING
set gap 0.6          ;# between unit rings
set track 1.0        ;# pitch of the routing tracks
set vb1_offset 2.2   ;# MR1 from the diodes, clear of the VBH drop

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# A net's horizontal track on metal1 at y, with a via1 at each x where a metal2 drop meets it.
proc track {y xs} {
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    foreach x $xs { via via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
}

# A metal2 drop at x from y1 to y2.
proc drop {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# A drop from y to the net's track, drawn once the tracks are ordered.
proc channel_drop {net x y} {
    global drops y_tracks above_x below_x
    lappend drops [list $net $x $y]
    if {$y > $y_tracks} { lappend above_x($net) $x } else { lappend below_x($net) $x }
}

# A gate pad taken up on metal1 to y with a via1 there.
proc gate_stub {inst y} {
    global dev
    set x [gate_x $inst]
    rect metal1 [expr {$x - 0.17}] [lindex $dev($inst,gate) 0] [expr {$x + 0.17}] [expr {$y + 0.2}]
    via via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    return $x
}

# A gate line on metal1 just above a row, with a stub down to each listed unit's gate pad.
proc gate_line {insts x1 x2} {
    global dev
    set y1 [expr {[lindex $dev([lindex $insts 0],gate) 1] + 0.3}]
    set y2 [expr {$y1 + 0.4}]
    rect metal1 $x1 $y1 $x2 $y2
    foreach inst $insts {
        set x [gate_x $inst]
        rect metal1 [expr {$x - 0.17}] [lindex $dev($inst,gate) 0] [expr {$x + 0.17}] $y2
    }
    return [list $y1 $y2]
}

proc via_at {layer x y} { via $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# CELL
load bias -force
box 0 0 0 0

set mirror_params [list w $mirror_w l $mirror_l nf 1 botc 0 viagb 100]
set cascode_params [list w $cascode_w l $cascode_l nf 1 botc 0 viagb 100]
set source_params [list w $source_w l $source_l viagb 100]
set rb_params [list w $rb_w l $rb_l viagb 100]
set reference_params [list w $reference_w l $reference_l nf 1 botc 0 viagb 100]
set refcas_params [list w $refcas_w l $refcas_l nf 1 botc 0 viagb 100]
set diode_params [list w $diode_w l $diode_l nf 1 botc 0 viagb 100]
set vb1_params [list w [expr {$vb1_w / double($vb1_nf)}] l $vb1_l nf $vb1_nf botc 0 viagb 100]
set vcas_params [list w [expr {$vcas_w / double($vcas_nf)}] l $vcas_l nf $vcas_nf botc 0 viagb 100]
set degen_params [list w $degen_w l $degen_l viagb 100]
set rr4_params [list w $degen_w l $rr4_l viagb 100]
set pmos sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt

lassign [device_size $pmos $mirror_params] mirror_width mirror_height
lassign [device_size $pmos $cascode_params] cascode_width cascode_height
lassign [device_size [res_gen $source_w] $source_params] source_width source_height
lassign [device_size [res_gen $rb_w] $rb_params] rb_width rb_height
lassign [device_size $nmos $reference_params] reference_width reference_height
lassign [device_size $nmos_lvt $refcas_params] refcas_width refcas_height
lassign [device_size $nmos $diode_params] diode_width diode_height
lassign [device_size $nmos_lvt $vb1_params] vb1_width vb1_height
lassign [device_size $nmos_lvt $vcas_params] vcas_width vcas_height
lassign [device_size [res_gen $degen_w] $degen_params] degen_width degen_height

# FLOORPLAN
# Bottom up: the reference pairs with their cascodes, the IBIAS line, the NMOS diodes, the routing
# channel, then the PMOS cascodes, mirror units and source resistors in seven slots. RR1 and RR4
# stand up the left and right edges beside the NMOS diodes, with a VSS spine outside each.
set slots {D VBN B1 R B2 VBH D}
set pitch [expr {max($mirror_width, $cascode_width, $source_width) + $gap}]
set x_spine_left 0.2
set x_rr1 [expr {$x_spine_left + 1.0}]
set x_vbp [expr {$x_rr1 + $degen_width + 1.0}]
set x_slots [expr {$x_vbp + 1.2}]
set x_slots_end [expr {$x_slots + [llength $slots] * $pitch - $gap}]
set x_rb [expr {$x_slots_end + 1.8}]
set x_reference [expr {$x_spine_left + 1.0}]
set reference_row_end [expr {$x_reference + 2 * ($refcas_width + $gap) + 6 * ($reference_width + $gap) - $gap}]
set diode_order {D VBN VBH VBH VBN D}
set x_diodes [expr {$x_rr1 + $degen_width + 1.2}]
set x_vb1_device [expr {$x_diodes + [llength $diode_order] * ($diode_width + $gap) - $gap + $vb1_offset}]
set x_vcas_device [expr {$x_vb1_device + $vb1_width + 1.5}]
set diode_row_end [expr {$x_vcas_device + $vcas_width + 0.7}]
set x_vbpc [expr {max($x_rb + $rb_width, $reference_row_end, $diode_row_end) + 0.8}]
set x_rr4 [expr {$x_vbpc + 1.0}]
set x_spine_right [expr {$x_rr4 + $degen_width + 1.0}]
lassign [mim_size $cap_side] cap_width cap_height
set x_cap [expr {$x_slots + ($x_slots_end - $x_slots - $cap_width) / 2.0}]

set y_reference 1.0
set y_ibias [expr {$y_reference + max($refcas_height, $reference_height) + 0.8}]
set y_diodes [expr {$y_ibias + 1.5}]
set y_tracks [expr {$y_diodes + max($diode_height, $vb1_height, $vcas_height) + 1.6}]
set nets {VBN VB1 VBP VCAS VBH}
set drops {}
set y_cascode [expr {$y_tracks + [llength $nets] * $track + 0.8}]
set y_mirror [expr {$y_cascode + $cascode_height + 0.8}]
set y_sources [expr {$y_mirror + $mirror_height + 1.8}]

# PMOS SLOTS
# Each slot holds a source resistor over its mirror unit over its cascode; the B1 and B2 slots have no
# cascode, and the end slots hold dummies.
set k 0
foreach slot $slots {
    set x_center($k) [expr {$x_slots + $k * $pitch + ($pitch - $gap) / 2.0}]
    if {$slot eq "D"} { set name DUMMY$k } else { set name $slot }
    mos P$k $pmos [expr {$x_center($k) - $mirror_width / 2.0}] $y_mirror $mirror_params
    if {$slot ni {B1 B2}} {
        mos C$k $pmos [expr {$x_center($k) - $cascode_width / 2.0}] $y_cascode $cascode_params
    }
    set x_source [cx P$k 0]
    resistor RD$k [res_gen $source_w] [expr {$x_source - $source_width / 2.0}] $y_sources $source_params
    incr k
}
set last [expr {[llength $slots] - 1}]

# one well, ring rails, dummies shorted to VDD and joined on the left
lassign $dev(C0,bbox) a b c d
lassign $dev(P$last,bbox) e f g h
rect nwell [expr {$a - 0.6}] [expr {$b - 0.6}] [expr {$g + 0.6}] [expr {$h + 0.6}]
foreach row {C P} {
    lassign $dev(${row}0,ring) a b
    rect metal1 [lindex $dev(${row}0,bbox) 0] $a [lindex $dev(${row}$last,bbox) 2] $b
    short_device ${row}0
    short_device ${row}$last
}
rect metal1 [lindex [col C0 0] 0] [lindex $dev(C0,ring) 0] [lindex [col C0 end] 2] [lindex $dev(P0,ring) 1]

# source resistors: heads on the VDD bar, feet down to the mirror sources, dummies shorted to VDD
lassign $dev(RD0,plus) a b c d
rect metal1 $a $b [lindex $dev(RD$last,plus) 2] $d
set y_vdd [expr {($b + $d) / 2.0}]
lassign $dev(RD0,ring) a b c d
set y_source_ring [expr {($b + $d) / 2.0}]
foreach k [array names x_center] {
    set x [cx P$k 0]
    lassign $dev(RD$k,minus) a b c d
    set y_foot [expr {($b + $d) / 2.0}]
    via via1 [expr {$x - 0.16}] [expr {$y_foot - 0.3}] [expr {$x + 0.16}] [expr {$y_foot + 0.3}]
    if {$k == 0 || $k == $last} {
        via via1 [expr {$x - 0.16}] [expr {$y_vdd - 0.3}] [expr {$x + 0.16}] [expr {$y_vdd + 0.3}]
        set y_low [expr {$dev(P$k,top) - 0.9}]
        via via1 [expr {$x - 0.16}] $y_low [expr {$x + 0.16}] [expr {$y_low + 0.5}]
        rect metal2 [expr {$x - 0.25}] [expr {$y_low - 0.06}] [expr {$x + 0.25}] [expr {$y_vdd + 0.36}]
    } else {
        set y_low [expr {$dev(P$k,top) - 0.9}]
        column_via [col P$k 0] $y_low [expr {$dev(P$k,top) - 0.3}]
        rect metal2 [expr {$x - 0.25}] $y_low [expr {$x + 0.25}] [expr {$y_foot + 0.36}]
    }
}

# VBP on the mirror gates, out to its riser on the left
set active_mirrors {}
for {set k 1} {$k < $last} {incr k} { lappend active_mirrors P$k }
lassign [gate_line $active_mirrors [expr {$x_vbp - 0.3}] [expr {[gate_x P[expr {$last - 1}]] + 0.3}]] a b
set y_vbp_line [expr {($a + $b) / 2.0}]
via_at via1 $x_vbp $y_vbp_line
channel_drop VBP $x_vbp $y_vbp_line
pin VBP metal1 [gate_x P1] $a [gate_x P2] $b

# VBPC on the cascode gates, out to its riser on the right
set active_cascodes {}
foreach k [array names x_center] {
    if {[lindex $slots $k] in {VBN R VBH}} { lappend active_cascodes C$k }
}
set active_cascodes [lsort $active_cascodes]
lassign [gate_line $active_cascodes [expr {[gate_x C1] - 0.3}] [expr {$x_vbpc + 0.3}]] a b
set y_vbpc_line [expr {($a + $b) / 2.0}]
via_at via1 $x_vbpc $y_vbpc_line
pin VBPC metal1 [gate_x C1] $a [gate_x C3] $b

# mirror drains: down into the cascode's right column, or straight down to the tracks for B1 and B2
set drain_net(B1) VB1; set drain_net(B2) VCAS
set cascode_net(VBN) VBN; set cascode_net(R) VBP; set cascode_net(VBH) VBH
foreach k [array names x_center] {
    set slot [lindex $slots $k]
    if {$slot eq "D"} continue
    set x_drain [cx P$k 1]
    set y_drain [expr {$dev(P$k,bottom) + 0.6}]
    column_via [col P$k 1] [expr {$y_drain - 0.3}] [expr {$y_drain + 0.3}]
    if {$slot in {B1 B2}} {
        channel_drop $drain_net($slot) $x_drain $y_drain
    } else {
        set x_source [cx C$k 1]
        set y_source [expr {$dev(C$k,top) - 0.6}]
        column_via [col C$k 1] [expr {$y_source - 0.3}] [expr {$y_source + 0.3}]
        rect metal2 [expr {$x_source - 0.2}] [expr {$y_source - 0.36}] [expr {$x_drain + 0.2}] [expr {$y_drain + 0.36}]
        set x_out [cx C$k 0]
        set y_out [expr {$dev(C$k,bottom) + 0.6}]
        column_via [col C$k 0] [expr {$y_out - 0.3}] [expr {$y_out + 0.3}]
        channel_drop $cascode_net($slot) $x_out $y_out
    }
}

# RB beside the cascodes: head on the VBPC riser, foot down to the VBP track
resistor RB [res_gen $rb_w] $x_rb $y_cascode $rb_params
lassign $dev(RB,plus) a b c d
set y_rb_head [expr {($b + $d) / 2.0}]
via_at via1 [mid_x RB] $y_rb_head
rect metal2 [expr {[mid_x RB] - 0.2}] [expr {$y_rb_head - 0.2}] [expr {$x_vbpc + 0.2}] [expr {$y_rb_head + 0.2}]
lassign $dev(RB,minus) a b c d
set y_rb_foot [expr {($b + $d) / 2.0}]
via_at via1 [mid_x RB] $y_rb_foot
channel_drop VBP [mid_x RB] $y_rb_foot

# NMOS DIODES
# VBN and VBH units interleaved with a dummy at each end, then MR1 and MR4.
set k 0
set diode_units {}
foreach kind $diode_order {
    mos N$k $nmos [expr {$x_diodes + $k * ($diode_width + $gap)}] $y_diodes $diode_params
    if {$kind eq "D"} {
        short_device N$k
    } else {
        diode N$k
        grounded_sources N$k
        set x [gate_stub N$k [expr {$dev(N$k,top) + 1.0}]]
        channel_drop $kind $x [expr {$dev(N$k,top) + 1.0}]
    }
    incr k
}
mos MR1 $nmos_lvt $x_vb1_device $y_diodes $vb1_params
mos MR4 $nmos_lvt $x_vcas_device $y_diodes $vcas_params
foreach inst {MR1 MR4} net {VB1 VCAS} {
    diode $inst
    set y_stub [expr {[lindex $dev($inst,bbox) 3] + 0.6}]
    set x [gate_stub $inst $y_stub]
    channel_drop $net $x $y_stub
}
lassign $dev(N0,ring) a b
rect metal1 $x_spine_left $a $x_spine_right $b

# degeneration: RR1 and RR4 up the edges, feet on the sources of MR1 and MR4, heads to the VSS spines
resistor RR1 [res_gen $degen_w] $x_rr1 $y_diodes $degen_params
resistor RR4 [res_gen $degen_w] $x_rr4 $y_diodes $rr4_params
lassign $dev(RR1,minus) a b c d
set y_degen [expr {($b + $d) / 2.0}]
foreach inst {MR1 MR4} {
    lassign [pair_columns $inst] sources
    strap [lindex $dev($inst,cols) 0 0] [lindex $dev($inst,cols) end 2] [expr {$y_degen - 0.4}] [expr {$y_degen + 0.4}] $sources
}
via_at via1 [mid_x RR1] $y_degen
rect metal2 [expr {[mid_x RR1] - 0.2}] [expr {$y_degen - 0.4}] [lindex $dev(MR1,cols) 0 0] [expr {$y_degen + 0.4}]
netlabel S1 metal2 [expr {[mid_x RR1] - 0.2}] [expr {$y_degen - 0.4}] [expr {[mid_x RR1] + 0.2}] [expr {$y_degen + 0.4}]
# S4 crosses the VBPC riser, so it leaves MR4 on metal1.
set x_s4 [expr {[lindex $dev(MR4,cols) end 2] + 0.5}]
rect metal2 [lindex $dev(MR4,cols) end 0] [expr {$y_degen - 0.4}] [expr {$x_s4 + 0.2}] [expr {$y_degen + 0.4}]
via_at via1 $x_s4 $y_degen
rect metal1 [expr {$x_s4 - 0.2}] [expr {$y_degen - 0.4}] [lindex $dev(RR4,minus) 2] [expr {$y_degen + 0.4}]
netlabel S4 metal1 [expr {[mid_x RR4] - 0.2}] [expr {$y_degen - 0.4}] [expr {[mid_x RR4] + 0.2}] [expr {$y_degen + 0.4}]
foreach inst {RR1 RR4} x_spine [list $x_spine_left $x_spine_right] {
    lassign $dev($inst,plus) a b c d
    rect metal1 [expr {min($a, $x_spine)}] $b [expr {max($c, $x_spine + 0.5)}] $d
}

# TRACKS
# A drop from above and one from below within 0.8 um of each other cross unless the upper one's net
# has the higher track, so the tracks are stacked in an order that keeps every such pair apart.
set x_vcas [expr {$x_cap + $cap_width + 1.0}]
lappend above_x(VCAS) $x_vcas
foreach upper $nets {
    foreach lower $nets {
        if {$upper eq $lower || ![info exists below_x($lower)]} continue
        foreach a $above_x($upper) {
            foreach b $below_x($lower) {
                if {abs($a - $b) < 0.8} { set under($upper,$lower) 1 }
            }
        }
    }
}
set remaining $nets
set stack {}
while {[llength $remaining]} {
    set picked ""
    foreach net $remaining {
        set free 1
        foreach other $remaining {
            if {[info exists under($net,$other)]} { set free 0 }
        }
        if {$free} { set picked $net; break }
    }
    if {$picked eq ""} { error "the drops of $remaining cross whatever the order of their tracks" }
    lappend stack $picked
    set remaining [lsearch -all -inline -not -exact $remaining $picked]
}
foreach net $stack { set y_track($net) [expr {$y_tracks + [lsearch $stack $net] * $track}] }
foreach d $drops {
    lassign $d net x y
    drop $x $y $y_track($net)
}
foreach net $nets {
    set xs $above_x($net)
    if {[info exists below_x($net)]} { set xs [concat $xs $below_x($net)] }
    track $y_track($net) $xs
}

# REFERENCE PAIRS
# MNIC, then the NI and NR units in ABBA order between dummies, then MNRC; all gates on IBIAS.
set reference_order {D NI NR NR NI D}
mos MNIC $nmos_lvt $x_reference $y_reference $refcas_params
set x_pairs [expr {[lindex $dev(MNIC,bbox) 2] + $gap}]
set k 0
set ni_units {}; set nr_units {}
foreach kind $reference_order {
    mos Q$k $nmos [expr {$x_pairs + $k * ($reference_width + $gap)}] $y_reference $reference_params
    if {$kind eq "D"} { short_device Q$k } else { grounded_sources Q$k; lappend units($kind) Q$k }
    incr k
}
set q_last Q[expr {$k - 1}]
mos MNRC $nmos_lvt [expr {[lindex $dev($q_last,bbox) 2] + $gap}] $y_reference $refcas_params
diode MNIC

# NI and NR straps on the drains, out to the cascode sources on either side
set ni_drains {}; set nr_drains {}
foreach inst $units(NI) { lappend ni_drains [col $inst 1] }
foreach inst $units(NR) { lappend nr_drains [col $inst 1] }
lassign [finger_strap Q0 0 2] a b
strap [lindex [col MNIC 0] 0] [lindex [col $q_last 0] 0] $a $b [concat $ni_drains [list [col MNIC 0]]]
netlabel NI metal2 [lindex [col Q1 0] 0] $a [lindex [col Q1 0] 2] $b
lassign [finger_strap Q0 1 2] a b
strap [lindex [col Q1 0] 0] [lindex [col MNRC 0] 2] $a $b [concat $nr_drains [list [col MNRC 0]]]
netlabel NR metal2 [lindex [col Q1 0] 0] $a [lindex [col Q1 0] 2] $b

# IBIAS line over the row: MNIC, the pairs' gates and MNRC
gate_bar Q1 Q[expr {$k - 2}]
foreach inst [list MNIC Q1 MNRC] {
    set x [gate_x $inst]
    rect metal1 [expr {$x - 0.17}] [lindex $dev($inst,gate) 0] [expr {$x + 0.17}] $y_ibias
}
rect metal1 [expr {[gate_x MNIC] - 0.17}] [expr {$y_ibias - 0.3}] [expr {[gate_x MNRC] + 0.17}] [expr {$y_ibias + 0.3}]
pin IBIAS metal1 [expr {[gate_x MNIC] - 0.17}] [expr {$y_ibias - 0.3}] [expr {[gate_x MNIC] + 0.83}] [expr {$y_ibias + 0.3}]

# MNRC's drain out to the VBPC riser
set y_vbpc_foot [expr {$dev(MNRC,bottom) + 0.8}]
column_via [col MNRC 1] [expr {$y_vbpc_foot - 0.3}] [expr {$y_vbpc_foot + 0.3}]
rect metal2 [lindex [col MNRC 1] 0] [expr {$y_vbpc_foot - 0.36}] [expr {$x_vbpc + 0.2}] [expr {$y_vbpc_foot + 0.36}]
drop $x_vbpc $y_vbpc_foot $y_rb_head

# VSS: the reference row's rail, the source resistors' ring rail, both spines
lassign $dev(Q0,ring) a b
rect metal1 $x_spine_left $a [expr {$x_spine_right + 0.5}] $b
lassign $dev(RD0,ring) a b c d
rect metal1 $x_spine_left $b [expr {$x_spine_right + 0.5}] $d
lassign $dev(Q0,ring) a b
rect metal1 $x_spine_left $a [expr {$x_spine_left + 0.5}] [lindex $dev(RR1,plus) 3]
rect metal1 $x_spine_right $a [expr {$x_spine_right + 0.5}] [lindex $dev(RR4,plus) 3]
rect metal1 $x_spine_left $a [expr {$x_spine_left + 0.5}] [lindex $dev(RD0,ring) 3]
rect metal1 $x_spine_right $a [expr {$x_spine_right + 0.5}] [lindex $dev(RD0,ring) 3]
pin VSS metal1 $x_spine_left $a [expr {$x_spine_right + 0.5}] $b

# PORTS ON THE TRACKS
lassign $dev(RD0,plus) a b c d
pin VDD metal1 [lindex $dev(RD1,plus) 0] $b [lindex $dev(RD2,plus) 2] $d
foreach net {VBN VB1 VCAS VBH} {
    set x [lindex [lsort -real $above_x($net)] 0]
    pin $net metal1 [expr {$x - 0.25}] [expr {$y_track($net) - 0.25}] [expr {$x + 0.25}] [expr {$y_track($net) + 0.25}]
}

# CAPACITORS
# CBC over the mirror and the source resistors, CBV over the cascodes and the tracks.
set y_cbc [expr {$y_sources + $source_height - $cap_height}]
mim CBC $x_cap $y_cbc $cap_side
mim CBV $x_cap [expr {$y_cbc - 2.5 - $cap_height}] $cap_side

# The generator takes each bottom plate up to metal4 along its right edge, so the top plates leave
# over their top edges.
# CBC: VDD plate out on the left to the VDD bar, VBPC plate over the top to the riser
lassign $dev(CBC,m3) a b c d
set x_tap [expr {min($a - 1.2, [lindex $dev(RD0,bbox) 0] - 0.8)}]
rect metal3 [expr {$x_tap - 0.4}] [expr {$y_vdd - 0.5}] [expr {$a + 0.5}] [expr {$y_vdd + 0.5}]
via_at via2 $x_tap $y_vdd
via_at via1 $x_tap $y_vdd
rect metal2 [expr {$x_tap - 0.3}] [expr {$y_vdd - 0.3}] [expr {$x_tap + 0.3}] [expr {$y_vdd + 0.3}]
lassign $dev(RD0,plus) e f g h
rect metal1 [expr {$x_tap - 0.3}] $f $e $h
set y_tab [top_tab CBC $x_vbpc metal2]
drop $x_vbpc $y_rb_head $y_tab

# CBV: VSS plate out to the left spine on metal3, VCAS plate over the top and down to the VCAS track
lassign $dev(CBV,m3) a b c d
set y_tab [expr {$b + 2.0}]
rect metal3 [expr {$x_spine_left}] [expr {$y_tab - 0.5}] [expr {$a + 0.5}] [expr {$y_tab + 0.5}]
via_at via2 [expr {$x_spine_left + 0.25}] $y_tab
via_at via1 [expr {$x_spine_left + 0.25}] $y_tab
rect metal2 $x_spine_left [expr {$y_tab - 0.3}] [expr {$x_spine_left + 0.5}] [expr {$y_tab + 0.3}]
set y_tab [top_tab CBV $x_vcas metal2]
drop $x_vcas $y_track(VCAS) $y_tab

# OUTPUT
select top cell
writeall force
gds write bias.gds
quit -noprompt
