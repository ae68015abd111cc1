lone 30 fC pulse, then 30 fC arriving 100 down to 7 ns after a large charge, each pair 100 ns after the last
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* Each slot holds the large charge at its start and 30 fC one gap later; the next slot starts 100 ns
* after that 30 fC pulse, where about 2 mV of the large charge's overshoot is left. The gaps shorten
* from slot to slot: 100, 70, 50, 40, 30, 20, 14, 10 and 7 ns.
isensor_lone 0 in pwl(0 0 30n 0 32.1n {30f / 2.1n} 34.2n 0)
isensor_large 0 in pwl(0 0 100n 0 102.1n {charge * 1f / 2.1n} 104.2n 0 300n 0 302.1n {charge * 1f / 2.1n} 304.2n 0
+ 470n 0 472.1n {charge * 1f / 2.1n} 474.2n 0 620n 0 622.1n {charge * 1f / 2.1n} 624.2n 0
+ 760n 0 762.1n {charge * 1f / 2.1n} 764.2n 0 890n 0 892.1n {charge * 1f / 2.1n} 894.2n 0
+ 1010n 0 1012.1n {charge * 1f / 2.1n} 1014.2n 0 1124n 0 1126.1n {charge * 1f / 2.1n} 1128.2n 0
+ 1234n 0 1236.1n {charge * 1f / 2.1n} 1238.2n 0)
isensor_late 0 in pwl(0 0 200n 0 202.1n {30f / 2.1n} 204.2n 0 370n 0 372.1n {30f / 2.1n} 374.2n 0
+ 520n 0 522.1n {30f / 2.1n} 524.2n 0 660n 0 662.1n {30f / 2.1n} 664.2n 0
+ 790n 0 792.1n {30f / 2.1n} 794.2n 0 910n 0 912.1n {30f / 2.1n} 914.2n 0
+ 1024n 0 1026.1n {30f / 2.1n} 1028.2n 0 1134n 0 1136.1n {30f / 2.1n} 1138.2n 0
+ 1241n 0 1243.1n {30f / 2.1n} 1245.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.reference)
* A step of at most 200 ps: at tt after 342 fC the counts equal a 50 ps step's and the shift at
* 20 ns comes 6 ps lower, in 43% of the time; the shift rows keep over 200 ps of margin.
tran 10p 1300n 0 200p
wrdata recovery.txt v(out) v(xchannel.pre) v(xchannel.reference)
.endc
.end
