range of 342, 400 and 450 fC from the sensor, with the lowest levels of IVOUT and of the mirror drain
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
isensor342 0 in pwl(0 0 30n 0 {30n + edge} {342f / edge} {30n + 2 * edge} 0)
isensor400 0 in pwl(0 0 130n 0 {130n + edge} {400f / edge} {130n + 2 * edge} 0)
isensor450 0 in pwl(0 0 230n 0 {230n + edge} {450f / edge} {230n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)
tran 10p 330n 0 10p
wrdata range.txt v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)
.endc
.end
