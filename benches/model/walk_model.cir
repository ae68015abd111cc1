* Channel model over 25 to 450 fC from the sensor for the walk fit. The run supplies the model card and the threshold.
.include ../board.spice

.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board threshold={threshold}
nchannel in hit vthp vthn ibias vdd 0 channel_fit
cwire_hit hit 0 5f

* SENSOR PULSES
* One charge every 200 ns, ten coupling time constants, so that no pulse sits on the last one's tail.
isensor25 0 in pwl(0 0 30n 0 {30n + edge} {25f / edge} {30n + 2 * edge} 0)
isensor30 0 in pwl(0 0 230n 0 {230n + edge} {30f / edge} {230n + 2 * edge} 0)
isensor35 0 in pwl(0 0 430n 0 {430n + edge} {35f / edge} {430n + 2 * edge} 0)
isensor40 0 in pwl(0 0 630n 0 {630n + edge} {40f / edge} {630n + 2 * edge} 0)
isensor50 0 in pwl(0 0 830n 0 {830n + edge} {50f / edge} {830n + 2 * edge} 0)
isensor60 0 in pwl(0 0 1030n 0 {1030n + edge} {60f / edge} {1030n + 2 * edge} 0)
isensor75 0 in pwl(0 0 1230n 0 {1230n + edge} {75f / edge} {1230n + 2 * edge} 0)
isensor90 0 in pwl(0 0 1430n 0 {1430n + edge} {90f / edge} {1430n + 2 * edge} 0)
isensor110 0 in pwl(0 0 1630n 0 {1630n + edge} {110f / edge} {1630n + 2 * edge} 0)
isensor130 0 in pwl(0 0 1830n 0 {1830n + edge} {130f / edge} {1830n + 2 * edge} 0)
isensor150 0 in pwl(0 0 2030n 0 {2030n + edge} {150f / edge} {2030n + 2 * edge} 0)
isensor175 0 in pwl(0 0 2230n 0 {2230n + edge} {175f / edge} {2230n + 2 * edge} 0)
isensor200 0 in pwl(0 0 2430n 0 {2430n + edge} {200f / edge} {2430n + 2 * edge} 0)
isensor225 0 in pwl(0 0 2630n 0 {2630n + edge} {225f / edge} {2630n + 2 * edge} 0)
isensor250 0 in pwl(0 0 2830n 0 {2830n + edge} {250f / edge} {2830n + 2 * edge} 0)
isensor275 0 in pwl(0 0 3030n 0 {3030n + edge} {275f / edge} {3030n + 2 * edge} 0)
isensor300 0 in pwl(0 0 3230n 0 {3230n + edge} {300f / edge} {3230n + 2 * edge} 0)
isensor342 0 in pwl(0 0 3430n 0 {3430n + edge} {342f / edge} {3430n + 2 * edge} 0)
isensor375 0 in pwl(0 0 3630n 0 {3630n + edge} {375f / edge} {3630n + 2 * edge} 0)
isensor400 0 in pwl(0 0 3830n 0 {3830n + edge} {400f / edge} {3830n + 2 * edge} 0)
isensor425 0 in pwl(0 0 4030n 0 {4030n + edge} {425f / edge} {4030n + 2 * edge} 0)
isensor450 0 in pwl(0 0 4230n 0 {4230n + edge} {450f / edge} {4230n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 10p 4400n 0 10p
wrdata walk_model.txt v(out)
.endc
