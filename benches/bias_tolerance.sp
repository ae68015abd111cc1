bias current tolerance, 30, 342 and 450 fC from the sensor at one IBIAS
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

* The bias current has no default here, so a run without --at bias_current fails rather than repeat the sweep.
.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board bias_current={bias_current}
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
isensor30 0 in pwl(0 0 30n 0 {30n + edge} {30f / edge} {30n + 2 * edge} 0)
isensor342 0 in pwl(0 0 130n 0 {130n + edge} {342f / edge} {130n + 2 * edge} 0)
isensor450 0 in pwl(0 0 230n 0 {230n + edge} {450f / edge} {230n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)
tran 10p 330n 0 10p
wrdata bias_tolerance.txt v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)
.endc
.end
