lone 30 fC pulse, then 30 fC arriving 100 ns after 342 fC and 100 ns after 450 fC
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
isensor_lone 0 in pwl(0 0 30n 0 32.1n {30f / 2.1n} 34.2n 0)
isensor_large 0 in pwl(0 0 130n 0 132.1n {342f / 2.1n} 134.2n 0)
isensor_late 0 in pwl(0 0 230n 0 232.1n {30f / 2.1n} 234.2n 0)
isensor_largest 0 in pwl(0 0 330n 0 332.1n {450f / 2.1n} 334.2n 0)
isensor_last 0 in pwl(0 0 430n 0 432.1n {30f / 2.1n} 434.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* A step of at most 50 ps: at ss_hot the figures match those of a 10 ps step within 3 ps and
* 0.01 mV, in a quarter of the time.
tran 10p 500n 0 50p
wrdata pileup.txt v(out)
.endc
.end
