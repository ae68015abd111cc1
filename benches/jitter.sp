jitter estimate at 30 and 100 fC, integrated noise at PRE over the slope at threshold
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* One source carries the AC input of the noise runs and both pulses of the transient.
isensor 0 in dc 0 ac 1 pwl(0 0 20n 0 {20n + edge} {30f / edge} {20n + 2 * edge} 0
+ 120n 0 {120n + edge} {100f / edge} {120n + 2 * edge} 0)

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE AT PRE
noise v(xchannel.pre) isensor dec 20 1k 10G 1
setplot noise2
print all > jitter_devices.txt
setplot noise1
wrdata jitter_noise.txt onoise_spectrum

* NOISE AFTER THE FIRST PAIR
noise v(xchannel.xdisc.s1p, xchannel.xdisc.s1n) isensor dec 20 1k 10G
setplot noise3
wrdata jitter_noise_pair.txt onoise_spectrum

* GAIN OF THE FIRST PAIR
ac dec 20 1k 10G
let gain = mag(v(xchannel.xdisc.s1p) - v(xchannel.xdisc.s1n)) / mag(v(xchannel.pre))
wrdata jitter_gain.txt gain

* PULSES
save v(xchannel.pre) v(vthn)
tran 10p 140n 0 10p
wrdata jitter_tran.txt v(xchannel.pre) v(vthn)
.endc
.end
