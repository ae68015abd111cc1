discriminator and d2c block bench

* SUPPLY
* Zero-volt probes give the discriminator and d2c currents apart; the 1 ohm feed is noiseless
* so that the noise figure holds the first pair alone.
VDD supply 0 {vdd}
RDD supply vdd 1 noisy=0
VIDISC vdd vdd_disc 0
VID2C vdd vdd_d2c 0
VBUF vdd_buf 0 {vdd}

* BIAS
* Each bias line is a diode of two 2/0.5 units fed by a 20 uA bench source, as the bias block makes it.
IBN vdd vbn 20u
XBN1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBH vdd vbh 20u
XBH1 vbh vbh 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBH2 vbh vbh 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD
* VTHP is 1.10 V; the threshold is 25 mV, or 12 mV in the low-threshold mode.
.param threshold = 25m
VTHN vthn_source 0 dc {1.1 - threshold} ac 0
RTHN vthn_source vthn 50 noisy=0

* PRE
* A triangle current (2.1 ns up, 2.1 ns down) through poles of 2 ns and 1 ns shapes each pulse;
* amp scales the triangle so that the shaped peak equals the written level. The baseline carries
* the ramps for delay and the slow sweep for the trip points.
.param amp = 2262u
ISHAPE 0 shape1 PWL( 20n 0 22.1n {0.045*amp} 24.2n 0 120n 0 122.1n {0.11*amp} 124.2n 0 220n 0
+ 222.1n {0.225*amp} 224.2n 0 320n 0 322.1n {0.5*amp} 324.2n 0 420n 0 422.1n {0.6*amp} 424.2n 0
+ 440n 0 442.1n {0.045*amp} 444.2n 0)
RS1 shape1 0 1k
CS1 shape1 0 2p
ES2 shape2x 0 shape1 0 1
RS2 shape2x shape2 1k
CS2 shape2 0 1p
VBASE base 0 PWL( 0 1.1 500n 1.1 {500n+(threshold+0.005)/20e6} {1.1-threshold-0.005}
+ {525n+(threshold+0.005)/20e6} {1.1-threshold-0.005} {525n+2*(threshold+0.005)/20e6} 1.1
+ 560n 1.1 {560n+(threshold+0.01)/20e6} {1.1-threshold-0.01}
+ {585n+(threshold+0.01)/20e6} {1.1-threshold-0.01} {585n+2*(threshold+0.01)/20e6} 1.1 620n 1.1
+ {620n+(threshold+0.05)/20e6} {1.1-threshold-0.05}
+ {645n+(threshold+0.05)/20e6} {1.1-threshold-0.05} {645n+2*(threshold+0.05)/20e6} 1.1 680n 1.1
+ {680n+(threshold+0.005)/100e6} {1.1-threshold-0.005}
+ {705n+(threshold+0.005)/100e6} {1.1-threshold-0.005} {705n+2*(threshold+0.005)/100e6} 1.1
+ 740n 1.1 {740n+(threshold+0.01)/100e6} {1.1-threshold-0.01}
+ {765n+(threshold+0.01)/100e6} {1.1-threshold-0.01} {765n+2*(threshold+0.01)/100e6} 1.1 800n 1.1
+ {800n+(threshold+0.05)/100e6} {1.1-threshold-0.05}
+ {825n+(threshold+0.05)/100e6} {1.1-threshold-0.05} {825n+2*(threshold+0.05)/100e6} 1.1 860n 1.1
+ 861n {1.12-threshold} 1061n {1.08-threshold} 1261n {1.12-threshold} 1262n 1.1)
EPRE pre_source base 0 shape2 1
RPRE pre_source pre_feed 50 noisy=0
VIPRE pre_feed pre dc 0 ac 0

* DEVICE UNDER TEST
.include spice/discriminator.spice
xdisc pre vthn hitp hitn vbn vbh vdd_disc 0 discriminator
xd2c hitp hitn hit vbn vdd_d2c 0 d2c
xbuf hit 0 0 vdd_buf vdd_buf out sky130_fd_sc_hd__buf_2

* WIRE LOAD ESTIMATES
cwhp hitp 0 5f
cwhn hitn 0 5f
cwhit hit 0 5f
cload out 0 10f

* The hysteresis latch starts in its idle state, so that the operating points below are not metastable.
.nodeset v(xdisc.s2p)=1.3 v(xdisc.s2n)=1.75

.control
set num_threads=1
save v(pre) v(vthn) v(out) v(vdd_buf) i(VIDISC) i(VID2C) i(VIPRE) v(xdisc.s1p) v(xdisc.s1n)
tran 5p 1280n 0 10p

let over = v(vthn) - v(pre)
let level = v(out) / v(vdd_buf)

* supply current at rest and with HIT high
meas tran idisc avg i(VIDISC) from=10n to=19n
meas tran id2c avg i(VID2C) from=10n to=19n
meas tran idisc_firing avg i(VIDISC) from=424n to=430n
meas tran id2c_firing avg i(VID2C) from=424n to=430n
let idisc_ua = idisc * 1e6
let id2c_ua = id2c * 1e6
let idisc_firing_ua = idisc_firing * 1e6
let id2c_firing_ua = id2c_firing * 1e6
print idisc_ua id2c_ua idisc_firing_ua id2c_firing_ua

* pulse edges
let n = length(time)
let m = n - 1
let k = m - 1
let high = level gt 0.5
let now = high[1,m]
let before = high[0,k]
let tm = time[1,m]
let edge = (now - before) gt 0.5
let count = length(edge)
let idle_pulses = mean(edge and (tm ge 10n) and (tm lt 20n)) * count
print idle_pulses

* shaped pulses
let pulses_45mv = mean(edge and (tm ge 20n) and (tm lt 120n)) * count
meas tran cross_45mv when over=0 rise=1 from=20n to=120n
meas tran back_45mv when over=0 fall=1 from=20n to=120n
meas tran lead_45mv when level=0.5 rise=1 from=20n to=120n
meas tran trail_45mv when level=0.5 fall=1 from=20n to=120n
let delay_45mv_ps = (lead_45mv - cross_45mv) * 1e12
let release_45mv_ps = (trail_45mv - back_45mv) * 1e12
let width_45mv_ns = (trail_45mv - lead_45mv) * 1e9
print pulses_45mv delay_45mv_ps release_45mv_ps width_45mv_ns
let pulses_110mv = mean(edge and (tm ge 120n) and (tm lt 220n)) * count
meas tran cross_110mv when over=0 rise=1 from=120n to=220n
meas tran back_110mv when over=0 fall=1 from=120n to=220n
meas tran lead_110mv when level=0.5 rise=1 from=120n to=220n
meas tran trail_110mv when level=0.5 fall=1 from=120n to=220n
let delay_110mv_ps = (lead_110mv - cross_110mv) * 1e12
let release_110mv_ps = (trail_110mv - back_110mv) * 1e12
let width_110mv_ns = (trail_110mv - lead_110mv) * 1e9
print pulses_110mv delay_110mv_ps release_110mv_ps width_110mv_ns
let pulses_225mv = mean(edge and (tm ge 220n) and (tm lt 320n)) * count
meas tran cross_225mv when over=0 rise=1 from=220n to=320n
meas tran back_225mv when over=0 fall=1 from=220n to=320n
meas tran lead_225mv when level=0.5 rise=1 from=220n to=320n
meas tran trail_225mv when level=0.5 fall=1 from=220n to=320n
let delay_225mv_ps = (lead_225mv - cross_225mv) * 1e12
let release_225mv_ps = (trail_225mv - back_225mv) * 1e12
let width_225mv_ns = (trail_225mv - lead_225mv) * 1e9
print pulses_225mv delay_225mv_ps release_225mv_ps width_225mv_ns
let pulses_500mv = mean(edge and (tm ge 320n) and (tm lt 420n)) * count
meas tran cross_500mv when over=0 rise=1 from=320n to=420n
meas tran back_500mv when over=0 fall=1 from=320n to=420n
meas tran lead_500mv when level=0.5 rise=1 from=320n to=420n
meas tran trail_500mv when level=0.5 fall=1 from=320n to=420n
let delay_500mv_ps = (lead_500mv - cross_500mv) * 1e12
let release_500mv_ps = (trail_500mv - back_500mv) * 1e12
let width_500mv_ns = (trail_500mv - lead_500mv) * 1e9
print pulses_500mv delay_500mv_ps release_500mv_ps width_500mv_ns
let pulses_600mv = mean(edge and (tm ge 420n) and (tm lt 440n)) * count
meas tran cross_600mv when over=0 rise=1 from=420n to=440n
meas tran back_600mv when over=0 fall=1 from=420n to=440n
meas tran lead_600mv when level=0.5 rise=1 from=420n to=440n
meas tran trail_600mv when level=0.5 fall=1 from=420n to=440n
let delay_600mv_ps = (lead_600mv - cross_600mv) * 1e12
let release_600mv_ps = (trail_600mv - back_600mv) * 1e12
let width_600mv_ns = (trail_600mv - lead_600mv) * 1e9
print pulses_600mv delay_600mv_ps release_600mv_ps width_600mv_ns
let pulses_45mv_after = mean(edge and (tm ge 440n) and (tm lt 500n)) * count
meas tran cross_45mv_after when over=0 rise=1 from=440n to=500n
meas tran back_45mv_after when over=0 fall=1 from=440n to=500n
meas tran lead_45mv_after when level=0.5 rise=1 from=440n to=500n
meas tran trail_45mv_after when level=0.5 fall=1 from=440n to=500n
let delay_45mv_after_ps = (lead_45mv_after - cross_45mv_after) * 1e12
let release_45mv_after_ps = (trail_45mv_after - back_45mv_after) * 1e12
let width_45mv_after_ns = (trail_45mv_after - lead_45mv_after) * 1e9
print pulses_45mv_after delay_45mv_after_ps release_45mv_after_ps width_45mv_after_ns
let recovery_shift_ps = delay_45mv_after_ps - delay_45mv_ps
print recovery_shift_ps

* ramps to a fixed overdrive

* A sample whose trip point lies beyond the overdrive does not fire; its delay is left out.
let pulses_od5_s20 = mean(edge and (tm ge 500n) and (tm lt 560n)) * count
print pulses_od5_s20
if pulses_od5_s20 > 0.5
  meas tran cross_od5_s20 when over=0 rise=1 from=500n to=560n
  meas tran lead_od5_s20 when level=0.5 rise=1 from=500n to=560n
  let delay_od5_s20_ps = (lead_od5_s20 - cross_od5_s20) * 1e12
  print delay_od5_s20_ps
end
let pulses_od10_s20 = mean(edge and (tm ge 560n) and (tm lt 620n)) * count
print pulses_od10_s20
if pulses_od10_s20 > 0.5
  meas tran cross_od10_s20 when over=0 rise=1 from=560n to=620n
  meas tran lead_od10_s20 when level=0.5 rise=1 from=560n to=620n
  let delay_od10_s20_ps = (lead_od10_s20 - cross_od10_s20) * 1e12
  print delay_od10_s20_ps
end
let pulses_od50_s20 = mean(edge and (tm ge 620n) and (tm lt 680n)) * count
print pulses_od50_s20
if pulses_od50_s20 > 0.5
  meas tran cross_od50_s20 when over=0 rise=1 from=620n to=680n
  meas tran lead_od50_s20 when level=0.5 rise=1 from=620n to=680n
  let delay_od50_s20_ps = (lead_od50_s20 - cross_od50_s20) * 1e12
  print delay_od50_s20_ps
end
let pulses_od5_s100 = mean(edge and (tm ge 680n) and (tm lt 740n)) * count
print pulses_od5_s100
if pulses_od5_s100 > 0.5
  meas tran cross_od5_s100 when over=0 rise=1 from=680n to=740n
  meas tran lead_od5_s100 when level=0.5 rise=1 from=680n to=740n
  let delay_od5_s100_ps = (lead_od5_s100 - cross_od5_s100) * 1e12
  print delay_od5_s100_ps
end
let pulses_od10_s100 = mean(edge and (tm ge 740n) and (tm lt 800n)) * count
print pulses_od10_s100
if pulses_od10_s100 > 0.5
  meas tran cross_od10_s100 when over=0 rise=1 from=740n to=800n
  meas tran lead_od10_s100 when level=0.5 rise=1 from=740n to=800n
  let delay_od10_s100_ps = (lead_od10_s100 - cross_od10_s100) * 1e12
  print delay_od10_s100_ps
end
let pulses_od50_s100 = mean(edge and (tm ge 800n) and (tm lt 860n)) * count
print pulses_od50_s100
if pulses_od50_s100 > 0.5
  meas tran cross_od50_s100 when over=0 rise=1 from=800n to=860n
  meas tran lead_od50_s100 when level=0.5 rise=1 from=800n to=860n
  let delay_od50_s100_ps = (lead_od50_s100 - cross_od50_s100) * 1e12
  print delay_od50_s100_ps
end

* trip points on the slow sweep, 0.2 mV/ns
meas tran fire when level=0.5 rise=1 from=860n to=1062n
meas tran release when level=0.5 fall=1 from=1060n to=1280n
meas tran trip_fire find over at=fire
meas tran trip_release find over at=release
let trip_fire_mv = trip_fire * 1000
let trip_release_mv = trip_release * 1000
let hysteresis_mv = (trip_fire - trip_release) * 1000
let offset_mv = (trip_fire + trip_release) * 500
let pulses_sweep = mean(edge and (tm ge 860n)) * count
print trip_fire_mv trip_release_mv hysteresis_mv offset_mv pulses_sweep

* input capacitance at PRE, at rest and at threshold
alter VIPRE acmag=1
ac lin 1 100meg 100meg
let admittance = i(VIPRE) / v(pre)
let cin_rest_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
print cin_rest_ff
alter VTHN dc=1.1
ac lin 1 100meg 100meg
let admittance = i(VIPRE) / v(pre)
let cin_threshold_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
print cin_threshold_ff

* first pair noise at threshold, referred to the input by the stage gain
alter VIPRE acmag=0
alter VTHN acmag=1
ac lin 1 1meg 1meg
let stage1_gain = mag(v(xdisc.s1p) - v(xdisc.s1n)) / mag(v(vthn) - v(pre))
print stage1_gain
set gain = "$&stage1_gain"
delete all
noise v(xdisc.s1p, xdisc.s1n) VTHN dec 20 1k 10g
let noise_output_uv = onoise_total * 1e6
let noise_input_uv = onoise_total / $gain * 1e6
print noise_output_uv noise_input_uv
.endc
.end
