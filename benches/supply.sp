supply and reference rejection with no charge, a step on VDD and the transfers to PRE less the discriminator's reference
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

* The step rises at 60 ns and falls at 160 ns, each in 1 ns; the post-processing takes the baseline before 60 ns.
xboard vdd vthp vthn ibias in hit out board supply_ac=1 supply_step=0.03 step_up=60n step_down=160n
xchannel in hit vthp vthn ibias vdd 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SUPPLY STEP
save v(out) v(vdd) v(xchannel.pre) v(xchannel.reference)
* A step of at most 50 ps: at ss_hot the figures match those of a 10 ps step within 3 ps and
* 0.01 mV, in a quarter of the time.
tran 10p 260n 0 50p
let pre_less_reference = v(xchannel.pre) - v(xchannel.reference)
wrdata supply_tran.txt v(out) v(vdd) pre_less_reference

* SUPPLY TRANSFER
* Referred to the channel's VDD pin, after the board's 1 ohm.
ac dec 40 1meg 200meg
let transfer = (v(xchannel.pre) - v(xchannel.reference)) / v(vdd)
wrdata supply_transfer.txt transfer

* REFERENCE TRANSFER
* One source drives VTHP and VTHN through their 50 ohm.
alter @v.xboard.vsupply[acmag] = 0
alter @v.xboard.vripple[acmag] = 1
ac dec 40 1meg 200meg
let transfer = v(xchannel.pre) - v(xchannel.reference)
wrdata reference_transfer.txt transfer
.endc
.end
