# SIZES
# Widths are the schematic's total W and nf its fingers. The pair is drawn in units of two fingers
# sharing a drain, as the schematic's junction areas assume, or of one finger where nf is odd.
set pair_device sky130_fd_pr__nfet_01v8
set pair_w 12;    set pair_l 0.15;  set pair_nf 3      ;# M1 and M2, cross-coupled
set tail_device sky130_fd_pr__nfet_01v8
set tail_w 28;    set tail_l 0.5;   set tail_nf 14     ;# M3

# SPACING
set gap 0.6          ;# between unit rings
set channel 3.0      ;# between rows

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# CELL
load disc_hyst -force
box 0 0 0 0

set unit_nf [expr {$pair_nf % 2 ? 1 : 2}]
set unit_params [list w [expr {$pair_w / double($pair_nf)}] l $pair_l nf $unit_nf botc 0 viagb 100]
set tail_params [list w [expr {$tail_w / double($tail_nf)}] l $tail_l nf $tail_nf botc 0 viagb 100]
lassign [device_size $pair_device $unit_params] unit_width unit_height
lassign [device_size $tail_device $tail_params] tail_width tail_height

# FLOORPLAN
# Pair row above the tail, OUTN riser on the left, OUTP riser on the right.
set order [concat D [centroid_order [expr {$pair_nf / $unit_nf}]] D]
set units [llength $order]
set pitch [expr {$unit_width + $gap}]
set row_width [expr {$units * $pitch - $gap}]
set column_width [expr {max($row_width, $tail_width)}]
set x_rail_left 0.2
set x_left [expr {2.5 + ($column_width - $row_width) / 2.0}]
set x_tail [expr {2.5 + ($column_width - $tail_width) / 2.0}]
set x_outn [expr {$x_left - 1.5}]
set x_outp [expr {$x_left + $row_width + 1.5}]
set x_right [expr {max($x_outp, $x_tail + $tail_width) + 0.8}]
set y_tail 1.0
set y_pair [expr {$y_tail + $tail_height + $channel}]

# PAIR ROW
# A is M1 (drain OUTP, gate OUTN), B is M2 (drain OUTN, gate OUTP); sources on the even columns.
set names [pair_row $order $pair_device $x_left $y_pair $pitch $unit_params]
set first [lindex $names 0]
set last [lindex $names end]
lassign $dev($first,ring) ring_low ring_high
rect metal1 [lindex $dev($first,bbox) 0] $ring_low [lindex $dev($last,bbox) 2] $ring_high

set a_units [units_of $names $order A]
set b_units [units_of $names $order B]
lassign [pair_columns $a_units] a_sources a_drains
lassign [pair_columns $b_units] b_sources b_drains
set sources [concat $a_sources $b_sources]
set x_first [lindex [col [lindex $names 1] 0] 0]
set x_last [lindex $dev([lindex $names end-1],cols) end 2]

# drain and source straps: OUTN, OUTP, TAIL from the top
lassign [finger_strap $first 0 3] outn_low outn_high
lassign [finger_strap $first 1 3] outp_low outp_high
lassign [finger_strap $first 2 3] tail_low tail_high
strap [expr {$x_outn - 0.3}] $x_last $outn_low $outn_high $b_drains
strap $x_first [expr {$x_outp + 0.3}] $outp_low $outp_high $a_drains
strap $x_first $x_last $tail_low $tail_high $sources

# cross-coupled gates: A's on the lower line to OUTN, B's on the upper line to OUTP
set y_line_a [expr {[lindex $dev($first,bbox) 3] + 0.8}]
set y_line_b [expr {$y_line_a + 1.2}]
lassign $dev($first,gate) gate_low gate_high
foreach group [list $a_units $b_units] y_line [list $y_line_a $y_line_b] {
    foreach inst $group { gate_bar $inst $inst }
    gate_drops $group $gate_low $y_line
}
set x_last_a [expr {[gate_x [lindex $a_units end]] + 0.3}]
set x_first_b [expr {[gate_x [lindex $b_units 0]] - 0.3}]
rect metal2 [expr {$x_outn - 0.3}] [expr {$y_line_a - 0.3}] $x_last_a [expr {$y_line_a + 0.3}]
rect metal2 $x_first_b [expr {$y_line_b - 0.3}] [expr {$x_outp + 0.3}] [expr {$y_line_b + 0.3}]
rect metal2 [expr {$x_outn - 0.3}] $outn_low [expr {$x_outn + 0.3}] [expr {$y_line_a + 0.3}]
rect metal2 [expr {$x_outp - 0.3}] $outp_low [expr {$x_outp + 0.3}] [expr {$y_line_b + 0.3}]
pin OUTN metal2 [expr {$x_outn - 0.3}] $outn_low [expr {$x_outn + 0.3}] $y_line_a
pin OUTP metal2 [expr {$x_outp - 0.3}] $outp_low [expr {$x_outp + 0.3}] $y_line_b

# TAIL
tail_device $tail_device $x_tail $y_tail $tail_params VBH $tail_high

# VSS rail under the tail, joined to the pair's ring rail up the left edge
lassign $dev(M3,ring) a b
rect metal1 $x_rail_left $a $x_right $b
rect metal1 $x_rail_left $a [expr {$x_rail_left + 0.5}] $ring_high
rect metal1 $x_rail_left $ring_low [lindex $dev($first,bbox) 0] $ring_high
pin VSS metal1 $x_rail_left $a $x_right $b

# OUTPUT
select top cell
writeall force
gds write disc_hyst.gds
quit -noprompt
