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
* the ramps for delay; the trip points and the hysteresis are disc_offset's.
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
+ {825n+(threshold+0.05)/100e6} {1.1-threshold-0.05} {825n+2*(threshold+0.05)/100e6} 1.1 860n 1.1)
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

* CONVERTER PROBES
* Vds less Vdsat of each converter device is read on a copy of it here, the same kit device and size,
* whose terminals follow the converter's nets through unit-gain sources. The extracted layout renumbers
* its devices, so @m probes inside xd2c would not find them; the nets keep their labelled names.
econverter_vdd copy_vdd 0 vdd_d2c 0 1
econverter_inp copy_inp 0 hitp 0 1
econverter_inn copy_inn 0 hitn 0 1
econverter_vbn copy_vbn 0 vbn 0 1
econverter_gp copy_gp 0 xd2c.gp 0 1
econverter_gn copy_gn 0 xd2c.gn 0 1
econverter_tail copy_tail 0 xd2c.tail 0 1
econverter_idle copy_idle 0 xd2c.idle 0 1
econverter_fire copy_fire 0 xd2c.fire 0 1
econverter_pbias copy_pbias 0 xd2c.pbias 0 1
econverter_swing copy_swing 0 xd2c.swing 0 1
xprobe_mfp copy_vdd copy_inp copy_gp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_mfn copy_vdd copy_inn copy_gn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_msp copy_gp copy_vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xprobe_msn copy_gn copy_vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xprobe_m1 copy_idle copy_gp copy_tail copy_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xprobe_m2 copy_fire copy_gn copy_tail copy_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xprobe_m3 copy_tail copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xprobe_m4 copy_idle copy_idle 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xprobe_m5 copy_fire copy_fire 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xprobe_m8 copy_pbias copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_m9 copy_pbias copy_vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprobe_m6 copy_swing copy_fire 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xprobe_m7 copy_swing copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* The hysteresis latch starts in its idle state, so that the operating points below are not metastable.
.nodeset v(xdisc.s3p)=1.3 v(xdisc.s3n)=1.75

.control
set num_threads=1
save v(pre) v(vthn) v(out) v(vdd_buf) i(VIDISC) i(VID2C) i(VIPRE) v(xdisc.s1p) v(xdisc.s1n)
save v(hitp) v(hitn)
foreach device mfp mfn m4 m5 m6
  save @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device msp msn m9
  save @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device m1 m2 m3 m7 m8
  save @m.xprobe_{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xprobe_{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
tran 5p 860n 0 10p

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

* SHAPED PULSES
* Each pulse has its own window; the second 45 mV pulse follows the 600 mV one.
compose window_starts values 20n 120n 220n 320n 420n 440n
compose window_stops values 120n 220n 320n 420n 440n 500n
let index = 0
foreach pulse 45mv 110mv 225mv 500mv 600mv 45mv_after
  let start = window_starts[index]
  let stop = window_stops[index]
  let pulses_$pulse = mean(edge and (tm ge start) and (tm lt stop)) * count
  meas tran cross_$pulse when over=0 rise=1 from=$&start to=$&stop
  meas tran back_$pulse when over=0 fall=1 from=$&start to=$&stop
  meas tran lead_$pulse when level=0.5 rise=1 from=$&start to=$&stop
  meas tran trail_$pulse when level=0.5 fall=1 from=$&start to=$&stop
  let delay_{$pulse}_ps = (lead_$pulse - cross_$pulse) * 1e12
  let release_{$pulse}_ps = (trail_$pulse - back_$pulse) * 1e12
  let width_{$pulse}_ns = (trail_$pulse - lead_$pulse) * 1e9
  print pulses_$pulse delay_{$pulse}_ps release_{$pulse}_ps width_{$pulse}_ns
  let index = index + 1
end
let recovery_shift_ps = delay_45mv_after_ps - delay_45mv_ps
print recovery_shift_ps

* CONVERTER
* The change of release less fire from 45 to 600 mV, for the whole discriminator and converter, and for
* the converter alone, timed from where HITP crosses HITN.
let release_change_ps = abs((release_600mv_ps - delay_600mv_ps) - (release_45mv_ps - delay_45mv_ps))
let difference = v(hitp) - v(hitn)
compose window_starts values 20n 420n
compose window_stops values 120n 440n
let index = 0
foreach pulse 45mv 600mv
  let start = window_starts[index]
  let stop = window_stops[index]
  meas tran turn_$pulse when difference=0 rise=1 from=$&start to=$&stop
  meas tran return_$pulse when difference=0 fall=1 from=$&start to=$&stop
  let converter_delay_{$pulse}_ps = (lead_$pulse - turn_$pulse) * 1e12
  let converter_release_{$pulse}_ps = (trail_$pulse - return_$pulse) * 1e12
  print converter_delay_{$pulse}_ps converter_release_{$pulse}_ps
  let index = index + 1
end
let converter_release_change_ps = abs((converter_release_600mv_ps - converter_delay_600mv_ps) - (converter_release_45mv_ps - converter_delay_45mv_ps))
print release_change_ps converter_release_change_ps

* Vds less Vdsat on the probe copies, at rest before the first pulse and while the 600 mV pulse fires.
* The analog part (followers, their sinks, pair, tail, diode loads, bias) counts in converter_headroom_v.
* The output stage's M6 and M7 switch SWING rail to rail, so each leaves saturation in one state; they
* are printed but not counted. ngspice compares no strings, so each device model has its own loop.
let converter_headroom_v = 1
compose moments values 15n 427n
let index = 0
foreach state rest firing
  let moment = moments[index]
  foreach device mfp mfn m4 m5
    meas tran vds_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&moment
    meas tran vdsat_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&moment
    let headroom_{$device}_{$state}_v = abs(vds_{$device}_$state) - abs(vdsat_{$device}_$state)
    let converter_headroom_v = min(converter_headroom_v, headroom_{$device}_{$state}_v)
    print headroom_{$device}_{$state}_v
  end
  foreach device msp msn m9
    meas tran vds_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vds] at=$&moment
    meas tran vdsat_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vdsat] at=$&moment
    let headroom_{$device}_{$state}_v = abs(vds_{$device}_$state) - abs(vdsat_{$device}_$state)
    let converter_headroom_v = min(converter_headroom_v, headroom_{$device}_{$state}_v)
    print headroom_{$device}_{$state}_v
  end
  foreach device m1 m2 m3 m8
    meas tran vds_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&moment
    meas tran vdsat_{$device}_$state find @m.xprobe_{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&moment
    let headroom_{$device}_{$state}_v = abs(vds_{$device}_$state) - abs(vdsat_{$device}_$state)
    let converter_headroom_v = min(converter_headroom_v, headroom_{$device}_{$state}_v)
    print headroom_{$device}_{$state}_v
  end
  meas tran vds_m6_$state find @m.xprobe_m6.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&moment
  meas tran vdsat_m6_$state find @m.xprobe_m6.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&moment
  meas tran vds_m7_$state find @m.xprobe_m7.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&moment
  meas tran vdsat_m7_$state find @m.xprobe_m7.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&moment
  let output_headroom_m6_{$state}_v = abs(vds_m6_$state) - abs(vdsat_m6_$state)
  let output_headroom_m7_{$state}_v = abs(vds_m7_$state) - abs(vdsat_m7_$state)
  print output_headroom_m6_{$state}_v output_headroom_m7_{$state}_v
  let index = index + 1
end
print converter_headroom_v

* RAMPS TO A FIXED OVERDRIVE
* A sample whose trip point lies beyond the overdrive does not fire; its delay is left out.
let start = 500n
foreach ramp od5_s20 od10_s20 od50_s20 od5_s100 od10_s100 od50_s100
  let stop = start + 60n
  let pulses_$ramp = mean(edge and (tm ge start) and (tm lt stop)) * count
  print pulses_$ramp
  if pulses_$ramp > 0.5
    meas tran cross_$ramp when over=0 rise=1 from=$&start to=$&stop
    meas tran lead_$ramp when level=0.5 rise=1 from=$&start to=$&stop
    let delay_{$ramp}_ps = (lead_$ramp - cross_$ramp) * 1e12
    print delay_{$ramp}_ps
  end
  let start = stop
end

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
