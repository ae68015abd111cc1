sweep of 30, 75, 150 and 342 fC through the channel, sensor or test injection
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param edge=2.1n
.param sensor={1 - inject}

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* Triangles of base twice the edge, so the peak current is the charge over the edge.
isensor30 0 in pwl(0 0 30n 0 {30n + edge} {sensor * 30f / edge} {30n + 2 * edge} 0)
isensor75 0 in pwl(0 0 130n 0 {130n + edge} {sensor * 75f / edge} {130n + 2 * edge} 0)
isensor150 0 in pwl(0 0 230n 0 {230n + edge} {sensor * 150f / edge} {230n + 2 * edge} 0)
isensor342 0 in pwl(0 0 330n 0 {330n + edge} {sensor * 342f / edge} {330n + 2 * edge} 0)

* TEST INJECTION
* The generator only steps up during a run, because a fast return injects the opposite charge.
vinject inject_source 0 pwl(0 0 30n 0 32.5n {inject * 0.030} 130n {inject * 0.030} 132.5n {inject * 0.105}
+ 230n {inject * 0.105} 232.5n {inject * 0.255} 330n {inject * 0.255} 332.5n {inject * 0.597})
rinject inject_source inject_node 50
cinject inject_node in {max(inject * 1p, 1a)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.reference) v(xchannel.xpre.ivout)
* A step of at most 50 ps: at ss_hot the figures match those of a 10 ps step within 3 ps and
* 0.01 mV, in a quarter of the time.
tran 10p 430n 0 50p
wrdata sweep.txt v(out) v(xchannel.pre) v(xchannel.reference) v(xchannel.xpre.ivout)
.endc
.end
