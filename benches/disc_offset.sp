discriminator trip points on a slow sweep, one mismatch sample

* SUPPLY
VDD supply 0 {vdd}
RDD supply vdd 1 noisy=0
VBUF vdd_buf 0 {vdd}

* BIAS
* Each bias line is a diode of two 2/0.5 units fed by a 20 uA bench source, as in disc_block.
IBN vdd vbn 20u
XBN1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBH vdd vbh 20u
XBH1 vbh vbh 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBH2 vbh vbh 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD
.param threshold = 25m
VTHN vthn_source 0 {1.1 - threshold}
RTHN vthn_source vthn 50 noisy=0

* PRE
* PRE rests at VTHP for 20 ns, steps to 12 mV short of the threshold, then sweeps at 0.05 mV/ns
* to 15 mV past it by 570 ns and back by 1110 ns. Near a trip point the latch flips slowly, so a
* faster sweep reads late on both edges and the hysteresis high (about 0.8 mV high at 0.2 mV/ns).
VPRE pre_source 0 PWL( 0 1.1 20n 1.1 30n {1.1 - threshold + 0.012}
+ 570n {1.1 - threshold - 0.015} 1110n {1.1 - threshold + 0.012})
RPRE pre_source pre 50 noisy=0

* DEVICE UNDER TEST
.include spice/discriminator.spice
xdisc pre vthn hitp hitn vbn vbh vdd 0 discriminator
xd2c hitp hitn hit vbn vdd 0 d2c
xbuf hit 0 0 vdd_buf vdd_buf out sky130_fd_sc_hd__buf_2

* RESTORER AT REST
* Both copies of the baseline restorer, each sensing its own node through the core's Rs into the
* first pair's gate capacitance, with C1 to a held IVOUT. The rest level they leave between PRE and
* REFERENCE adds to the threshold, so its spread counts in the trip point.
VTHP vthp_source 0 1.1
RTHP vthp_source vthp 50 noisy=0
VIVOUT ivout 0 {vdd - 0.4}
xrestorer rest_pre rest_reference rest_ac rest_ac_replica vthp vthn vbn vdd 0 restorer
XC1 rest_ac ivout sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
XRS rest_pre rest_ac 0 sky130_fd_pr__res_high_po W=0.69 L=1.5
XCPRE rest_pre 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XC1_REPLICA rest_ac_replica ivout sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
XRS_REPLICA rest_reference rest_ac_replica 0 sky130_fd_pr__res_high_po W=0.69 L=1.5
XCPRE_REPLICA rest_reference 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* WIRE LOAD ESTIMATES
cwhp hitp 0 5f
cwhn hitn 0 5f
cwhit hit 0 5f
cload out 0 10f

* The hysteresis latch starts in its idle state, so that the operating point is not metastable.
.nodeset v(xdisc.s3p)=1.3 v(xdisc.s3n)=1.75

.control
set num_threads=1
save v(pre) v(vthn) v(out) v(vdd_buf) v(vthp) v(rest_pre) v(rest_reference)
* A step of at most 500 ps: the sweep moves 0.025 mV in it, and at tt the trip points and the
* hysteresis come within 0.015 mV of a 50 ps step's in a sixth of the time.
tran 20p 1110n 0 500p

let over = v(vthn) - v(pre)
let level = v(out) / v(vdd_buf)

* HIT at rest
meas tran level_rest avg level from=10n to=20n
print level_rest

* RESTORER OFFSET
let rest_difference = v(rest_pre) - v(rest_reference) - v(vthp) + v(vthn)
meas tran restorer_offset avg rest_difference from=10n to=20n
let restorer_offset_mv = restorer_offset * 1000
print restorer_offset_mv

* TRIP POINTS
* Each is the overdrive past the threshold where HIT crosses half the supply; the trip point of the
* channel adds the restorer's rest offset to the discriminator's own.
meas tran fire when level=0.5 rise=1 from=30n to=570n
meas tran release when level=0.5 fall=1 from=570n
meas tran trip_fire find over at=fire
meas tran trip_release find over at=release
let discriminator_trip_point_mv = trip_fire * 1000
let trip_point_mv = discriminator_trip_point_mv + restorer_offset_mv
let release_point_mv = trip_release * 1000
let hysteresis_mv = (trip_fire - trip_release) * 1000
let offset_mv = (trip_fire + trip_release) * 500
print discriminator_trip_point_mv trip_point_mv release_point_mv hysteresis_mv offset_mv
.endc
.end
