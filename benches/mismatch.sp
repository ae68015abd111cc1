quiet window and one 30 fC pulse through the channel, one mismatch sample
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSE
isensor30 0 in pwl(0 0 220n 0 222.1n {30f / 2.1n} 224.2n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.xpre.ivout)
* A step of at most 50 ps: this bench counts pulses and reads IVOUT, and on two samples at ss_hot
* its figures match a 10 ps step to 3 ps of lead time in a quarter of the time.
tran 10p 300n 0 50p
wrdata mismatch.txt v(out) v(xchannel.xpre.ivout)
.endc
.end
