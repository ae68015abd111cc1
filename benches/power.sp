channel power at rest
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* Power is read from a transient after settling, because a failed operating point turns silently into a transient one.
.control
set num_threads=1
tran 50p 60n 0 50p
meas tran supply_current avg i(v.xboard.vsupply) from=40n to=60n
let power_mw = 1000 * (-supply_current + 20e-6) * v(xboard.supply)[length(v(xboard.supply)) - 1]
print power_mw
.endc
.end
