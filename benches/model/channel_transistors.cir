* Transistor channel over the sweep's charges from the sensor. The run supplies the threshold.
.include ../board.spice
.include ../../spice/discriminator.spice
.include ../../spice/channel.spice

.param edge=2.1n

xboard vdd vthp vthn ibias sensor hit out board threshold={threshold}
vprobe sensor in 0
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
isensor30 0 sensor pwl(0 0 30n 0 {30n + edge} {30f / edge} {30n + 2 * edge} 0)
isensor75 0 sensor pwl(0 0 130n 0 {130n + edge} {75f / edge} {130n + 2 * edge} 0)
isensor150 0 sensor pwl(0 0 230n 0 {230n + edge} {150f / edge} {230n + 2 * edge} 0)
isensor342 0 sensor pwl(0 0 330n 0 {330n + edge} {342f / edge} {330n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(hit) v(xchannel.pre) v(xchannel.reference) v(vthp) i(vprobe)
tran 10p 430n 0 10p
wrdata channel_transistors.txt v(out) v(hit) v(xchannel.pre) v(xchannel.reference) v(vthp) i(vprobe)
.endc
