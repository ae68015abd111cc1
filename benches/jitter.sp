jitter estimate at 30 and 100 fC, integrated noise at PRE over the slope at threshold
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param threshold = 0.025
xboard vdd vthp vthn ibias in hit out board threshold={threshold}
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* One source carries the AC input of the noise runs and both pulses of the transient.
isensor 0 in dc 0 ac 1 pwl(0 0 20n 0 {20n + edge} {30f / edge} {20n + 2 * edge} 0
+ 120n 0 {120n + edge} {100f / edge} {120n + 2 * edge} 0)

* DISCRIMINATOR COPY FOR THE TRIP POINT
* The trip point is the threshold plus half the hysteresis at this corner. A copy of the
* discriminator, with its own bias block and supply so that it adds nothing to the noise runs,
* sees PRE fall past its VTHN at 0.05 mV/ns during the transient, and the post-processing reads
* the overdrive at which its HIT rises.
vcopy_supply copy_vdd 0 {vdd}
icopy_bias 0 copy_ibias 20u
rcopy_bias copy_ibias 0 10meg
ccopy_bias copy_ibias 0 2p
xcopy_bias copy_ibias copy_vb1 copy_vcas copy_vbp copy_vbpc copy_vbn copy_vbh copy_vdd 0 bias
vcopy_threshold copy_threshold 0 {1.1 - threshold}
rcopy_threshold copy_threshold copy_vthn 50
vcopy_ramp copy_ramp 0 pwl(0 {1.11 - threshold} 20n {1.0995 - threshold} 140n {1.0935 - threshold})
rcopy_ramp copy_ramp copy_pre 50
xcopy copy_pre copy_vthn copy_hitp copy_hitn copy_vbn copy_vbh copy_vdd 0 discriminator
xcopy_d2c copy_hitp copy_hitn copy_hit copy_vbn copy_vdd 0 d2c
xcopy_buffer copy_hit 0 0 copy_vdd copy_vdd copy_out sky130_fd_sc_hd__buf_2
ccopy_hit copy_hit 0 5f
ccopy_out copy_out 0 10f

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE AT PRE
* Taken against the reference replica's output, so that its noise counts too.
noise v(xchannel.pre, xchannel.reference) isensor dec 20 1k 10G 1
setplot noise2
print all > jitter_devices.txt
setplot noise1
wrdata jitter_noise.txt onoise_spectrum

* NOISE AT THE FIRST PAIR'S OUTPUT
noise v(xchannel.xdisc.s1p, xchannel.xdisc.s1n) isensor dec 20 1k 10G
setplot noise3
wrdata jitter_noise_pair.txt onoise_spectrum

* PULSES
save v(xchannel.pre) v(xchannel.reference) v(xchannel.xdisc.s1p) v(xchannel.xdisc.s1n) v(copy_pre) v(copy_vthn) v(copy_out)
tran 10p 140n 0 10p
wrdata jitter_tran.txt v(xchannel.pre) v(xchannel.reference) v(xchannel.xdisc.s1p) v(xchannel.xdisc.s1n) v(copy_pre) v(copy_vthn) v(copy_out)
.endc
.end
