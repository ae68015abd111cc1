Preamp input impedance at 10 MHz

* SUPPLY AND REFERENCES
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vthp vthp_source 0 1.10
rthp vthp_source vthp 50
ibias 0 ibias 20u
rbias ibias 0 10meg
cbias ibias 0 2p

* SENSOR AND PROBE
isensor 0 sensor dc 0 ac 1
csensor sensor 0 10p
croute sensor 0 0.1p
vprobe sensor in 0

* PREAMP
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xpreamp in y y pre vthp vb1 vcas vbp vbpc vdd 0 preamp_core
* first discriminator pair
cpre pre 0 50f

.control
set num_threads=1
save v(in) v(xpreamp.ivout) i(vprobe)
op
echo in_dc_v = $&v(in)
echo ivout_dc_v = $&v(xpreamp.ivout)
ac lin 1 10meg 10meg
let rin = real(v(in) / i(vprobe))
echo rin_ohm = $&rin
.endc
.end
