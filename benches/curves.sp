datasheet curves, 25 to 450 fC from the sensor, with the noise at PRE for the jitter estimate
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* Triangles of base twice the edge, one every 100 ns. One source carries the AC input of the
* noise run and every pulse of the transient.
isensor 0 in dc 0 ac 1 pwl(0 0 30n 0 {30n + edge} {25f / edge} {30n + 2 * edge} 0
+ 130n 0 {130n + edge} {30f / edge} {130n + 2 * edge} 0
+ 230n 0 {230n + edge} {40f / edge} {230n + 2 * edge} 0
+ 330n 0 {330n + edge} {50f / edge} {330n + 2 * edge} 0
+ 430n 0 {430n + edge} {75f / edge} {430n + 2 * edge} 0
+ 530n 0 {530n + edge} {100f / edge} {530n + 2 * edge} 0
+ 630n 0 {630n + edge} {150f / edge} {630n + 2 * edge} 0
+ 730n 0 {730n + edge} {200f / edge} {730n + 2 * edge} 0
+ 830n 0 {830n + edge} {250f / edge} {830n + 2 * edge} 0
+ 930n 0 {930n + edge} {342f / edge} {930n + 2 * edge} 0
+ 1030n 0 {1030n + edge} {400f / edge} {1030n + 2 * edge} 0
+ 1130n 0 {1130n + edge} {450f / edge} {1130n + 2 * edge} 0)

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE AT PRE
* Taken against the reference replica's output, so that its noise counts too.
noise v(xchannel.pre, xchannel.reference) isensor dec 20 1k 10G
setplot noise1
wrdata curves_noise.txt onoise_spectrum

* PULSES
save v(out) v(xchannel.pre) v(xchannel.reference)
tran 10p 1230n 0 10p
wrdata curves_tran.txt v(out) v(xchannel.pre) v(xchannel.reference)
.endc
.end
