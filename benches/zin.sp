preamp input impedance at 10 MHz, 10 pF sensor attached
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

* The probe sits between the sensor node and the preamp, so it reads what the preamp presents.
xboard vdd vthp vthn ibias sensor hit out board
vprobe sensor in 0
xchannel in hit vthp vthn ibias vdd 0 channel
isensor 0 sensor dc 0 ac 1

.control
set num_threads=1
save v(in) v(xchannel.xpre.ivout) i(vprobe)
op
echo in_dc_v = $&v(in)
echo ivout_dc_v = $&v(xchannel.xpre.ivout)
ac lin 1 10meg 10meg
let rin = real(v(in) / i(vprobe))
echo rin_ohm = $&rin
.endc
.end
