* Preamp block for the model fit: bias and preamp core from the sensor, loaded by the discriminator.
.include ../board.spice
.include ../../spice/discriminator.spice

.param edge=2.1n

xboard vdd vthp vthn ibias sensor hit out board
vsource source sensor 0
vprobe sensor in 0
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xclamp_bias vbn vcl vdd 0 clamp_bias
xpre in y y pre reference ac ac_replica vb1 vcas vbp vbpc vcl vdd 0 preamp_core
xrestorer pre reference ac ac_replica vthp vthn vbn vdd 0 restorer
xdisc pre reference hitp hitn vbn vbh vdd 0 discriminator

* WIRE LOADS
* As in the channel, on each net between cells that are not drawn.
cwire_vb1 vb1 0 20f
cwire_vcas vcas 0 20f
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 20f
cwire_vbn vbn 0 30f
cwire_vcl vcl 0 20f
cwire_vbh vbh 0 20f

* SENSOR PULSES
* The probes read the sensor's current and the part of it that enters the preamp.
* 10 fC gives the small-signal response; 342, 400 and 450 fC the compression. The last pulse draws
* 30 fC out of the sensor, which lifts PRE above the baseline as a lobe does, so that the restorer's
* sink runs at its full tail.
isensor10 0 source pwl(0 0 30n 0 {30n + edge} {10f / edge} {30n + 2 * edge} 0)
isensor30 0 source pwl(0 0 130n 0 {130n + edge} {30f / edge} {130n + 2 * edge} 0)
isensor75 0 source pwl(0 0 230n 0 {230n + edge} {75f / edge} {230n + 2 * edge} 0)
isensor150 0 source pwl(0 0 330n 0 {330n + edge} {150f / edge} {330n + 2 * edge} 0)
isensor342 0 source pwl(0 0 430n 0 {430n + edge} {342f / edge} {430n + 2 * edge} 0)
isensor400 0 source pwl(0 0 530n 0 {530n + edge} {400f / edge} {530n + 2 * edge} 0)
isensor450 0 source pwl(0 0 630n 0 {630n + edge} {450f / edge} {630n + 2 * edge} 0)
isensor_lobe 0 source pwl(0 0 730n 0 {730n + edge} {-30f / edge} {730n + 2 * edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsource) i(vprobe) v(in) v(pre) v(vthp) v(reference) v(vthn) v(ibias)
tran 10p 830n 0 10p
wrdata preamp.txt i(vsource) i(vprobe) v(in) v(pre) v(vthp) v(reference) v(vthn) v(ibias)
.endc
