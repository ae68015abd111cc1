# SIZES
# Widths are the schematic's total W and nf its fingers.
set reference_w 2;   set reference_l 0.5                  ;# MSA and MSB, one finger each
set mirror_w 80;     set mirror_l 2;      set mirror_nf 8  ;# MPD and MPS
set shift_w 0.69;    set shift_l 20                        ;# RSH
set replica_w 24;    set replica_l 0.25;  set replica_nf 2 ;# MRC, as MR4
set replica_bar_w 0.69; set replica_bar_l 57             ;# RRC, as RR4, one bar
set cap_side 20                                            ;# CCL

# SPACING
set gap 0.6          ;# between device rings
set well_margin 0.6  ;# n-well past the PMOS rings
set well_clear 1.0   ;# from an NMOS ring to the n-well
set channel 1.5      ;# from the resistors to the device row
set edge 0.2         ;# from the cell's edge to the spines and the capacitor

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# A resistor lying on its side: the generator's bar turned a quarter clockwise, its foot on the left,
# its head on the right and the ring strip that viagr draws along its bottom. x y is the lower left.
proc lying_resistor {inst gen x y params} {
    global dev
    set shapes [device_shapes $inst $gen $x $y [concat $params viagr 100]]
    # Magic turns the cell about the lower left of its extent.
    select cell $inst
    lassign [lmap v [select bbox] { expr {$v / 200.0} }] a b c d
    rotate 90
    set turned [dict create]
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r p q s t
            dict lappend turned $layer [list [expr {$q - $b + $a}] [expr {$c + $b - $s}] [expr {$t - $b + $a}] [expr {$c + $b - $p}]]
        }
    }
    lassign [lindex [dict get $turned fixed] 0] p q
    set dx [grid [expr {$x - $p}]]
    set dy [grid [expr {$y - $q}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select clear
    set placed [dict create]
    dict for {layer rects} $turned {
        foreach r $rects {
            lassign $r p q s t
            dict lappend placed $layer [list [expr {$p + $dx}] [expr {$q + $dy}] [expr {$s + $dx}] [expr {$t + $dy}]]
        }
    }
    set fixed [lindex [dict get $placed fixed] 0]
    set middle [expr {([lindex $fixed 0] + [lindex $fixed 2]) / 2.0}]
    set foot {}; set head {}; set ring {}
    foreach r [shapes_on $placed {metal1 viali}] {
        lassign $r p q s t
        if {$t <= [lindex $fixed 1] + 0.3} {
            lappend ring $r
        } elseif {$s < $middle} {
            lappend foot $r
        } else {
            lappend head $r
        }
    }
    set dev($inst,bbox) $fixed
    set dev($inst,minus) [bounds $foot]
    set dev($inst,plus) [bounds $head]
    set dev($inst,ring) [bounds $ring]
}

proc pad_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc pad_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc via1_at {x y} { via via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# A metal2 drop at x from y1 to y2.
proc drop {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# A drop from a device at x y down to a resistor pad, with a jog along the pad to its middle.
proc drop_to_pad {x y pad} {
    set x_pad [pad_x $pad]
    set y_pad [pad_y $pad]
    drop $x $y $y_pad
    rect metal2 [expr {min($x, $x_pad) - 0.2}] [expr {$y_pad - 0.2}] [expr {max($x, $x_pad) + 0.2}] [expr {$y_pad + 0.2}]
    via1_at $x_pad $y_pad
}

# CELL
load clamp_bias -force
box 0 0 0 0

proc mos_params {w l nf} { return [list w [expr {$w / double($nf)}] l $l nf $nf botc 0 viagb 100] }
set reference_params [mos_params $reference_w $reference_l 1]
set mirror_params [mos_params $mirror_w $mirror_l $mirror_nf]
set replica_params [mos_params $replica_w $replica_l $replica_nf]
set shift_params [list w $shift_w l $shift_l]
set replica_bar_params [list w $replica_bar_w l $replica_bar_l]
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

lassign [device_size $nmos $reference_params] reference_width
lassign [device_size $pmos_lvt $mirror_params] mirror_width
lassign [device_size $nmos_lvt $replica_params] replica_width
lassign [device_size [res_gen $shift_w] $shift_params] bar_thickness shift_length

# FLOORPLAN
# RRC along the bottom and RSH over its right half, then one row: MSA and MSB, MPD and MPS in one
# n-well, and MRC at the right over RRC's head. A VSS spine stands up each edge. CCL lies over the
# right end, its bottom plate on the right spine and its top plate out to the left onto VCL.
# RRC stays one bar like RR4, whose replica it is, so both bars lie down; standing, RRC would make
# the cell 65 um tall.
set x_spine_left $edge
set x_replica_bar [expr {$x_spine_left + 0.8}]
set y_replica_bar 0.5
set y_shift [expr {$y_replica_bar + $bar_thickness + $gap}]
set y_row [expr {$y_shift + $bar_thickness + $channel}]
set x_msa [expr {$x_spine_left + 1.0}]
set x_msb [expr {$x_msa + $reference_width + $gap}]
set x_mpd [expr {$x_msb + $reference_width + $well_clear + $well_margin}]
set x_mps [expr {$x_mpd + $mirror_width + $gap}]

# RESISTORS
# RRC's foot on VSS and its head on SC; RSH's foot on VCL and its head on X.
lying_resistor RRC [res_gen $replica_bar_w] $x_replica_bar $y_replica_bar $replica_bar_params
set x_spine_right [expr {[lindex $dev(RRC,plus) 2] + 0.3}]
set x_mrc [expr {$x_spine_right - $gap - $replica_width}]
lying_resistor RSH [res_gen $shift_w] [expr {$x_mrc - $shift_length}] $y_shift $shift_params

# REFERENCE UNITS
# MSA and MSB: gates on VBN, sources on the ring, drains up to the VBPL line.
mos MSA $nmos $x_msa $y_row $reference_params
mos MSB $nmos $x_msb $y_row $reference_params
foreach inst {MSA MSB} { grounded_sources $inst }
gate_bar MSA MSB
lassign $dev(MSA,gate) a b
pin VBN metal1 [lindex [col MSA 0] 0] $a [lindex [col MSB end] 2] $b

# MIRROR
# MPD a diode, MPS's gate on its gate line, both sources on the ring; one well over both.
mos MPD $pmos_lvt $x_mpd $y_row $mirror_params
mos MPS $pmos_lvt $x_mps $y_row $mirror_params
diode MPD
gate_bar MPD MPS
foreach inst {MPD MPS} { grounded_sources $inst }
lassign $dev(MPD,bbox) a b
lassign $dev(MPS,bbox) - - c d
rect nwell [expr {$a - $well_margin}] [expr {$b - $well_margin}] [expr {$c + $well_margin}] [expr {$d + $well_margin}]
lassign $dev(MPD,ring) a b
rect metal1 [lindex $dev(MPD,bbox) 0] $a [lindex $dev(MPS,bbox) 2] $b
pin VDD metal1 [lindex $dev(MPD,bbox) 0] $a [lindex $dev(MPS,bbox) 2] $b

# VBPL: the gate line out to the left over MSA and MSB, their drains up to it on metal2
lassign $dev(MPD,gate) a b
set y_vbpl [expr {($a + $b) / 2.0}]
set x_first_drain [cx MSA 1]
rect metal1 [expr {$x_first_drain - 0.25}] $a [lindex [col MPD 0] 2] $b
foreach inst {MSA MSB} {
    set c [col $inst 1]
    set y [expr {([lindex $c 1] + [lindex $c 3]) / 2.0}]
    column_via $c [expr {$y - 0.3}] [expr {$y + 0.3}]
    drop [cx $inst 1] $y $y_vbpl
    via1_at [cx $inst 1] $y_vbpl
}
netlabel VBPL metal1 [lindex [col MPD 0] 0] $a [lindex [col MPD 0] 2] $b

# VCL: MPS's drains on a strap, down to RSH's foot
lassign [pair_columns MPS] sources drains
lassign [finger_strap MPS 0 1] vcl_low vcl_high
set y_vcl [expr {($vcl_low + $vcl_high) / 2.0}]
strap [lindex $drains 0 0] [lindex $drains end 2] $vcl_low $vcl_high $drains
set x_vcl [pad_x $dev(RSH,minus)]
drop_to_pad $x_vcl $y_vcl $dev(RSH,minus)
pin VCL metal2 [expr {$x_vcl - 0.2}] [lindex $dev(RSH,minus) 3] [expr {$x_vcl + 0.2}] [expr {[lindex $dev(MPS,ring) 0] - 0.3}]

# REPLICA
# MRC a diode on X, down the link that gate_bar draws round its left end to RSH's head; its sources
# on SC, down to RRC's head.
mos MRC $nmos_lvt $x_mrc $y_row $replica_params
diode MRC
set x_link [expr {[lindex [col MRC 0] 0] - 0.65}]
set y_x [expr {$dev(MRC,bottom) + 0.6}]
via1_at $x_link $y_x
drop_to_pad $x_link $y_x $dev(RSH,plus)
netlabel X metal2 [expr {$x_link - 0.2}] [expr {$y_x - 0.2}] [expr {$x_link + 0.2}] [expr {$y_x + 0.2}]
lassign [pair_columns MRC] sources drains
lassign [finger_strap MRC 0 1] a b
strap [lindex $sources 0 0] [lindex $sources end 2] $a $b $sources
set x_sc [center_x [lindex $sources end]]
drop_to_pad $x_sc [expr {($a + $b) / 2.0}] $dev(RRC,plus)
netlabel SC metal2 [lindex $sources 0 0] $a [lindex $sources end 2] $b

# SUPPLIES
# VSS: RRC's ring strip and foot, RSH's ring strip and the NMOS rings, joined by the spines.
lassign $dev(RRC,ring) - a - b
lassign $dev(MSA,ring) c d
rect metal1 $x_spine_left $a [expr {$x_spine_right + 0.5}] $b
rect metal1 $x_spine_left $a [expr {$x_spine_left + 0.5}] $d
rect metal1 $x_spine_right $a [expr {$x_spine_right + 0.5}] $d
rect metal1 $x_spine_left $c [lindex $dev(MSB,bbox) 2] $d
rect metal1 [lindex $dev(MRC,bbox) 0] $c [expr {$x_spine_right + 0.5}] $d
lassign $dev(RSH,ring) e f g h
rect metal1 $e $f [expr {$x_spine_right + 0.5}] $h
lassign $dev(RRC,minus) e f g h
rect metal1 $x_spine_left $f $g $h
pin VSS metal1 $x_spine_left $a [expr {$x_spine_left + 0.5}] $d

# CAPACITOR
# CCL over the right half. The generator brings the bottom plate up to metal4 along its right edge,
# over the right spine, where it comes down to VSS; the top plate leaves over the left edge to a
# riser onto the VCL strap.
lassign [mim_size $cap_side] cap_width
set x_cap [expr {$x_spine_right + 0.5 - $cap_width}]
mim CCL $x_cap $edge $cap_side
set x_vss [expr {$x_spine_right + 0.25}]
# via2 of 0.28 um, so that its metal3 stays within the plate
foreach y [list [expr {$y_shift + 0.5}] [expr {$y_row - 1.0}]] {
    via via2 [expr {$x_vss - 0.14}] [expr {$y - 0.14}] [expr {$x_vss + 0.14}] [expr {$y + 0.14}]
    via1_at $x_vss $y
}
# The riser's metal3 keeps 1.2 um from the bottom plate and 1.34 um from the capacitor (capm.2b, capm.11).
set x_riser [expr {$x_cap - 1.6}]
lassign $dev(CCL,top) e f g h
rect metal4 [expr {$x_riser - 0.5}] [expr {$y_vcl - 0.5}] [expr {$e + 1.0}] [expr {$y_vcl + 0.5}]
stack metal4 $x_riser $y_vcl metal2

# OUTPUT
select top cell
writeall force
gds write clamp_bias.gds
quit -noprompt
