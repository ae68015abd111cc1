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
* A step of at most 200 ps: this bench counts pulses and reads IVOUT, and on a sample at ss_hot
* the counts and IVOUT equal a 50 ps step's, and the lead time is 4 ps off, in half the time.
tran 10p 300n 0 200p
wrdata mismatch.txt v(out) v(xchannel.xpre.ivout)
.endc
.end
