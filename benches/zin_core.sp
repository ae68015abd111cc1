preamp core input impedance at 10 MHz, 10 pF sensor attached

* SUPPLY AND REFERENCES
* The values of the board subcircuit, written out so that the deck needs only the drawn core and its neighbours.
vsupply supply 0 {vdd}
rsupply supply vdd 1
vbaseline baseline 0 1.10
rbaseline baseline vthp 50
vthreshold threshold_node 0 1.075
rthreshold threshold_node vthn 50

* BIAS CURRENT
ibias 0 ibias 20u
rbias ibias 0 10meg
cbias ibias 0 2p

* SENSOR AND ROUTE
isensor 0 sensor dc 0 ac 1
csensor sensor 0 10p
croute sensor 0 0.1p
vprobe sensor in 0

* CORE, BIAS AND FIRST PAIR
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xclamp_bias vbn vcl vdd 0 clamp_bias
xpre in y y pre reference ac ac_replica vb1 vcas vbp vbpc vcl vdd 0 preamp_core
xrestorer pre reference ac ac_replica vthp vthn vbn vdd 0 restorer
xpair reference pre s1p s1n vbn vdd 0 disc_stage

* WIRE LOADS
cwire_vb1 vb1 0 20f
cwire_vcas vcas 0 20f
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 20f
cwire_vbn vbn 0 30f
cwire_vcl vcl 0 20f

.control
set num_threads=1
save v(in) v(pre) i(vprobe)
op
echo in_dc_v = $&v(in)
echo pre_dc_v = $&v(pre)
ac lin 1 10meg 10meg
let rin = real(v(in) / i(vprobe))
echo rin_ohm = $&rin
.endc
.end
