FVF loop gain by two injections between YD and YG, 10 pF sensor attached
.include benches/board.spice
.include spice/discriminator.spice

xboard vdd vthp vthn ibias in hit out board

* CHANNEL WITH THE LOOP OPEN
* The channel's cells are placed here one by one, because its netlist joins YD to YG.
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xclamp_bias vbn vcl vdd 0 clamp_bias
xpreamp in y_drain y_gate pre reference ac ac_replica vb1 vcas vbp vbpc vcl vdd 0 preamp_core
xrestorer pre reference ac ac_replica vthp vthn vbn vdd 0 restorer
xdisc pre reference hitp hitn vbn vbh vdd 0 discriminator
xd2c hitp hitn hit vbn vdd 0 d2c

* LOOP BREAK
vloop y_gate y_drain dc 0 ac 1
iloop 0 y_drain dc 0 ac 0

.control
set num_threads=1
save v(y_drain) v(y_gate) i(vloop)

* VOLTAGE INJECTION
ac dec 40 1k 10g
let tv = -v(y_drain) / v(y_gate)

* CURRENT INJECTION
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 10g
let i_gate = -i(vloop)
let ti = (1 - i_gate) / i_gate
let tv = ac1.tv

* MIDDLEBROOK COMBINATION
* T is positive for negative feedback.
let t = (tv * ti - 1) / (tv + ti + 2)
let t_mag = mag(t)
let t_margin = 180 + 180 / pi * cph(t)
meas ac crossover_hz when t_mag=1 fall=last
meas ac phase_margin_deg find t_margin when t_mag=1 fall=last
meas ac loop_gain_max max t_mag
meas ac loop_gain_30mhz find t_mag at=30e6
.endc
.end
