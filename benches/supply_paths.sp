supply ripple by path, with no charge, to PRE less the discriminator's reference
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

* The split needs every VDD terminal of the core on a node of its own, and the extracted netlist
* names its devices by position rather than by the schematic's names, so this deck runs on the
* schematic. The built channel runs beside it on the supply bench's own board, and its transfer
* must equal the split channel's with every path rippling at once.

* BUILT CHANNEL
xboard vdd vthp vthn ibias in hit out board supply_ac=1
xchannel in hit vthp vthn ibias vdd 0 channel

* SPLIT CHANNEL
* Each path's VDD terminals sit on a 0 V source of their own above one clean supply, and only the
* path under test carries the 1 V of ripple.
xboard_split vdd_unused vthp_split vthn_split ibias_split in_split hit_split out_split board
xsplit in_split hit_split vthp_split vthn_split ibias_split 0 vdd_ib1_source vdd_ib1_well
+ vdd_ib2_source vdd_ib2_well vdd_r1_c2 vdd_replica_r1_c2 vdd_cbp vdd_cmd vdd_bias vdd_discriminator
+ vdd_converter channel_split
vclean vdd_clean 0 dc {vdd}
vib1_source vdd_ib1_source vdd_clean dc 0 ac 0
vib1_well vdd_ib1_well vdd_clean dc 0 ac 0
vib2_source vdd_ib2_source vdd_clean dc 0 ac 0
vib2_well vdd_ib2_well vdd_clean dc 0 ac 0
vr1_c2 vdd_r1_c2 vdd_clean dc 0 ac 0
vreplica_r1_c2 vdd_replica_r1_c2 vdd_clean dc 0 ac 0
vcbp vdd_cbp vdd_clean dc 0 ac 0
vcmd vdd_cmd vdd_clean dc 0 ac 0
vbias vdd_bias vdd_clean dc 0 ac 0
vdiscriminator vdd_discriminator vdd_clean dc 0 ac 0
vconverter vdd_converter vdd_clean dc 0 ac 0

* CHANNEL WITH ITS VDD TERMINALS APART
* make supply-paths writes channel_split and its core, preamp_core_paths, from spice/channel.spice and
* the core's schematic netlist, with alpd_timing.supply_split.
.include build/supply_paths/channel_split.spice

.control
set num_threads=1
set units=degrees

* OPERATING POINT
* The clean supply takes the level of the built channel's pin, after the board's 1 ohm, so that
* both channels run at one operating point.
op
let pin = v(vdd)
alter vclean dc = $&pin

* ONE PATH AT A TIME
* Each run leaves its own plot, ac1 to ac11 in the order of this list; the groups below read them.
* The sweep ends on 200 MHz, so the largest share is the vector's own largest.
foreach path ib1_source ib1_well ib2_source ib2_well r1_c2 replica_r1_c2 cbp cmd bias discriminator converter
  alter v$path acmag = 1
  ac dec 40 1meg 200meg
  let transfer = v(xsplit.pre) - v(xsplit.reference)
  let share = mag(transfer)
  let phase = ph(transfer)
  let largest = vecmax(share)
  meas ac share_50mhz_$path find share at=50meg
  meas ac share_200mhz_$path find share at=200meg
  echo share_largest_$path = $&largest
  meas ac phase_200mhz_$path find phase at=200meg
  alter v$path acmag = 0
end

* EVERY PATH AT ONCE
foreach path ib1_source ib1_well ib2_source ib2_well r1_c2 replica_r1_c2 cbp cmd bias discriminator converter
  alter v$path acmag = 1
end
ac dec 40 1meg 200meg
let together = v(xsplit.pre) - v(xsplit.reference)
let built = (v(xchannel.pre) - v(xchannel.reference)) / v(vdd)

* GROUPS
let ib1 = ac1.transfer + ac2.transfer
let ib2 = ac3.transfer + ac4.transfer
let current_sources = ib1 + ib2
let gates = ac7.transfer + ac9.transfer
let loads = ac5.transfer + ac6.transfer
let sum = current_sources + gates + loads + ac8.transfer + ac10.transfer + ac11.transfer
foreach group ib1 ib2 current_sources gates loads sum together built
  let share = mag($group)
  let phase = ph($group)
  let largest = vecmax(share)
  meas ac share_50mhz_$group find share at=50meg
  meas ac share_200mhz_$group find share at=200meg
  echo share_largest_$group = $&largest
  meas ac phase_200mhz_$group find phase at=200meg
end

* CHECKS
let difference = vecmax(mag(sum - together))
echo sum_less_together_largest = $&difference
let difference = vecmax(mag(together - built))
echo together_less_built_largest = $&difference
.endc
.end
