FVF loop gain by two injections between YD and YG

* SUPPLY AND REFERENCES
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vthp vthp_source 0 1.10
rthp vthp_source vthp 50
ibias 0 ibias 20u
rbias ibias 0 10meg
cbias ibias 0 2p

* SENSOR
csensor in 0 10p
croute in 0 0.1p

* PREAMP
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xpreamp in y_drain y_gate pre vthp vb1 vcas vbp vbpc vdd 0 preamp_core
* first discriminator pair
cpre pre 0 50f

* LOOP BREAK
vloop y_gate y_drain dc 0 ac 1
iloop 0 y_drain dc 0 ac 0

.control
set num_threads=1
save v(y_drain) v(y_gate) i(vloop)

* voltage injection
ac dec 40 1k 10g
let tv = -v(y_drain) / v(y_gate)

* current injection
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1k 10g
let i_gate = -i(vloop)
let ti = (1 - i_gate) / i_gate
let tv = ac1.tv

* Middlebrook's combination, positive for negative feedback
let t = (tv * ti - 1) / (tv + ti + 2)
let t_mag = mag(t)
let t_margin = 180 + 180 / pi * cph(t)
meas ac crossover_hz when t_mag=1 fall=last
meas ac phase_margin_deg find t_margin when t_mag=1 fall=last
meas ac loop_gain_max max t_mag
.endc
.end
