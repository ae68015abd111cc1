walk sweep, 30 to 450 fC from the sensor at the board's threshold
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* Triangles of base twice the edge, one every 100 ns.
isensor 0 in pwl(0 0 30n 0 {30n + edge} {30f / edge} {30n + 2 * edge} 0
+ 130n 0 {130n + edge} {40f / edge} {130n + 2 * edge} 0
+ 230n 0 {230n + edge} {50f / edge} {230n + 2 * edge} 0
+ 330n 0 {330n + edge} {75f / edge} {330n + 2 * edge} 0
+ 430n 0 {430n + edge} {100f / edge} {430n + 2 * edge} 0
+ 530n 0 {530n + edge} {150f / edge} {530n + 2 * edge} 0
+ 630n 0 {630n + edge} {200f / edge} {630n + 2 * edge} 0
+ 730n 0 {730n + edge} {250f / edge} {730n + 2 * edge} 0
+ 830n 0 {830n + edge} {342f / edge} {830n + 2 * edge} 0
+ 930n 0 {930n + edge} {400f / edge} {930n + 2 * edge} 0
+ 1030n 0 {1030n + edge} {450f / edge} {1030n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* A step of at most 20 ps: at tt it gives every leading edge and width within 1 ps of a 10 ps step
* in a sixth of the time, while a step of 50 ps moves the widths from 250 fC up by 3.7 to 5.7 ps.
tran 10p 1130n 0 20p
wrdata walk_sweep.txt v(out)
.endc
.end
