# SIZES
# Widths are the schematic's total W and nf its fingers. The pair is drawn in units of two fingers
# sharing a drain, as the schematic's junction areas assume, or of one finger where nf is odd.
set pair_device sky130_fd_pr__nfet_01v8
set pair_w 34;    set pair_l 0.3;   set pair_nf 4      ;# M1 and M2
set tail_device sky130_fd_pr__nfet_01v8
set tail_w 40;    set tail_l 0.5;   set tail_nf 20     ;# M3
set load_w 2.85;  set load_l 17                        ;# R1 and R2
set clamp_device sky130_fd_pr__pfet_01v8
set clamp_w 2;    set clamp_l 0.35; set clamp_nf 1     ;# M4 and M5

# SPACING
set gap 0.6          ;# between unit rings
set channel 3.0      ;# between rows

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# CELL
load disc_stage -force
box 0 0 0 0

set unit_nf [expr {$pair_nf % 2 ? 1 : 2}]
set unit_params [list w [expr {$pair_w / double($pair_nf)}] l $pair_l nf $unit_nf botc 0 viagb 100]
set tail_params [list w [expr {$tail_w / double($tail_nf)}] l $tail_l nf $tail_nf botc 0 viagb 100]
set load_params [list w $load_w l $load_l viagb 100]
set clamp_params [list w [expr {$clamp_w / double($clamp_nf)}] l $clamp_l nf $clamp_nf botc 0 viagb 100]
lassign [device_size $pair_device $unit_params] unit_width unit_height
lassign [device_size $tail_device $tail_params] tail_width tail_height
lassign [device_size [res_gen $load_w] $load_params] load_width load_height
lassign [device_size $clamp_device $clamp_params] clamp_width clamp_height

# FLOORPLAN
# Tail below the pair on the left; on the right the OUTP and OUTN risers, the clamps at the bottom,
# the two outputs under the loads, and the loads with their feet at the pair's height.
set order [concat D [centroid_order [expr {$pair_nf / $unit_nf}]] D]
set units [llength $order]
set pitch [expr {$unit_width + $gap}]
set row_width [expr {$units * $pitch - $gap}]
set column_width [expr {max($row_width, $tail_width)}]
set x_rail_left 0.2
set x_left [expr {1.5 + ($column_width - $row_width) / 2.0}]
set x_tail [expr {1.5 + ($column_width - $tail_width) / 2.0}]
set x_outp [expr {1.5 + $column_width + 1.2}]
set x_outn [expr {$x_outp + 1.2}]
set x_load1 [expr {$x_outn + 1.5}]
set x_load2 [expr {$x_load1 + $load_width + $gap}]
set x_clamp1 [expr {$x_load1 + ($load_width - $clamp_width) / 2.0}]
set x_clamp2 [expr {max($x_load2 + ($load_width - $clamp_width) / 2.0, $x_clamp1 + $clamp_width + 2 * $gap)}]
set x_vdd [expr {max($x_load2 + $load_width, $x_clamp2 + $clamp_width) + 1.0}]
set y_bottom 1.0
set y_outp [expr {$y_bottom + $clamp_height + 1.0}]
set y_outn [expr {$y_outp + 1.2}]
set y_pair [expr {max($y_bottom + $tail_height + $channel, $y_outn + 1.2)}]

# PAIR ROW
# A is M1 (drain OUTN, gate INP), B is M2 (drain OUTP, gate INN); sources on the even columns.
set names [pair_row $order $pair_device $x_left $y_pair $pitch $unit_params]
set first [lindex $names 0]
set last [lindex $names end]
lassign $dev($first,ring) ring_low ring_high

set a_units [units_of $names $order A]
set b_units [units_of $names $order B]
lassign [pair_columns $a_units] a_sources a_drains
lassign [pair_columns $b_units] b_sources b_drains
set sources [concat $a_sources $b_sources]
set x_first [lindex [col [lindex $names 1] 0] 0]
set x_last [lindex $dev([lindex $names end-1],cols) end 2]

# drain and source straps: OUTN, OUTP, TAIL from the top, so the risers on the right never cross
lassign [finger_strap $first 0 3] outn_low outn_high
lassign [finger_strap $first 1 3] outp_low outp_high
lassign [finger_strap $first 2 3] tail_low tail_high
strap $x_first [expr {$x_outn + 0.3}] $outn_low $outn_high $a_drains
strap $x_first [expr {$x_outp + 0.3}] $outp_low $outp_high $b_drains
strap $x_first $x_last $tail_low $tail_high $sources

# gates: A's on the lower line, B's on the upper line
set y_line_a [expr {[lindex $dev($first,bbox) 3] + 0.8}]
set y_line_b [expr {$y_line_a + 1.2}]
lassign $dev($first,gate) gate_low gate_high
foreach group [list $a_units $b_units] y_line [list $y_line_a $y_line_b] net {INP INN} {
    foreach inst $group { gate_bar $inst $inst }
    gate_drops $group $gate_low $y_line
    set x1 [expr {[gate_x [lindex $group 0]] - 0.3}]
    set x2 [expr {[gate_x [lindex $group end]] + 0.3}]
    rect metal2 $x1 [expr {$y_line - 0.3}] $x2 [expr {$y_line + 0.3}]
    pin $net metal2 $x1 [expr {$y_line - 0.3}] $x2 [expr {$y_line + 0.3}]
}

# TAIL
tail_device $tail_device $x_tail $y_bottom $tail_params VBN $tail_high

# LOADS
# Feet on the outputs at the pair's ring height, heads on one VDD bar.
resistor R1 [res_gen $load_w] $x_load1 $y_pair $load_params
resistor R2 [res_gen $load_w] $x_load2 $y_pair $load_params
lassign $dev(R1,plus) a b c d
lassign $dev(R2,plus) e f g h
rect metal1 $a $b [expr {$x_vdd + 0.3}] $d
pin VDD metal1 $a $b $g $d

# CLAMPS
# M4 under R1 and M5 under R2 in one well: sources to the VDD ring, drain and gate joined to the output.
foreach inst {M4 M5} x [list $x_clamp1 $x_clamp2] {
    mos $inst $clamp_device $x $y_bottom $clamp_params
    diode $inst
    grounded_sources $inst
}
lassign $dev(M4,bbox) a b c d
lassign $dev(M5,bbox) e f g h
rect nwell [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$g + 0.3}] [expr {$h + 0.3}]
lassign $dev(M4,ring) a b
rect metal1 [lindex $dev(M4,bbox) 0] $a [expr {$x_vdd + 0.3}] $b
rect metal2 [expr {$x_vdd - 0.3}] $a [expr {$x_vdd + 0.3}] $d
via via1 [expr {$x_vdd - 0.16}] $a [expr {$x_vdd + 0.16}] [expr {$a + 0.4}]
lassign $dev(R2,plus) e f g h
via via1 [expr {$x_vdd - 0.16}] $f [expr {$x_vdd + 0.16}] $h
rect metal2 [expr {$x_vdd - 0.3}] $a [expr {$x_vdd + 0.3}] $h

# OUTPUTS
# Each riser down from its strap, across under the loads and up into its load's foot; each clamp's
# drain up to its output on metal1.
foreach net {OUTN OUTP} x_riser [list $x_outn $x_outp] y [list $y_outn $y_outp] load {R1 R2} clamp {M4 M5} {
    set strap_low [expr {$net eq "OUTN" ? $outn_low : $outp_low}]
    set x [mid_x $load]
    rect metal2 [expr {$x_riser - 0.3}] [expr {$y - 0.3}] [expr {$x_riser + 0.3}] $strap_low
    rect metal2 [expr {$x_riser - 0.3}] [expr {$y - 0.3}] [expr {max($x, [gate_x $clamp]) + 0.3}] [expr {$y + 0.3}]
    lassign $dev($load,minus) a b c d
    set y_foot [expr {($b + $d) / 2.0}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y_foot + 0.3}]
    via via1 [expr {$x - 0.3}] [expr {$y_foot - 0.3}] [expr {$x + 0.3}] [expr {$y_foot + 0.3}]
    set x_gate [gate_x $clamp]
    lassign $dev($clamp,gate) a b
    rect metal1 [expr {$x_gate - 0.17}] $a [expr {$x_gate + 0.17}] [expr {$y + 0.3}]
    via via1 [expr {$x_gate - 0.16}] [expr {$y - 0.2}] [expr {$x_gate + 0.16}] [expr {$y + 0.2}]
    pin $net metal2 [expr {$x_riser - 0.3}] $y [expr {$x_riser + 0.3}] $strap_low
}

# VSS
# One rail along the rings of the pair and the loads, one under the tail, joined up the left edge.
rect metal1 $x_rail_left $ring_low [lindex $dev(R2,ring) 2] $ring_high
lassign $dev(M3,ring) a b
rect metal1 $x_rail_left $a [lindex $dev(M3,bbox) 2] $b
rect metal1 $x_rail_left $a [expr {$x_rail_left + 0.5}] $ring_high
pin VSS metal1 $x_rail_left $a [lindex $dev(M3,bbox) 2] $b

# OUTPUT
select top cell
writeall force
gds write disc_stage.gds
quit -noprompt
