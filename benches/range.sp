range of 342, 400 and 450 fC from the sensor, with the lowest levels of IVOUT and of the mirror drain
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param edge=2.1n

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
isensor342 0 in pwl(0 0 30n 0 {30n + edge} {342f / edge} {30n + 2 * edge} 0)
isensor400 0 in pwl(0 0 130n 0 {130n + edge} {400f / edge} {130n + 2 * edge} 0)
isensor450 0 in pwl(0 0 230n 0 {230n + edge} {450f / edge} {230n + 2 * edge} 0)

* HEADROOM PROBES
* Vds less Vdsat of M4 and of one mirror unit is read on a copy of each, the same kit device and size,
* whose terminals follow the channel's nets through unit-gain sources, because the extracted layout
* renumbers its devices. The mirror unit's copy stands on its own 200 ohm source resistor.
eprobe_ivout copy_ivout 0 xchannel.xpre.ivout 0 1
eprobe_vcas copy_vcas 0 xchannel.vcas 0 1
eprobe_md copy_md 0 xchannel.xpre.md 0 1
eprobe_y copy_y 0 xchannel.y 0 1
xprobe_m4 copy_ivout copy_vcas copy_md 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=240 nf=24 ad=36.54 as=37.99 pd=290.6 ps=302.2
xprobe_m3 copy_md copy_y copy_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.42 W=28 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xprobe_rs3 0 copy_source 0 sky130_fd_pr__res_high_po W=5.73 L=2.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)
save @m.xprobe_m4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe_m4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xprobe_m3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xprobe_m3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 330n 0 10p
wrdata range.txt v(out) v(xchannel.pre) v(xchannel.xpre.ivout) v(xchannel.xpre.md)

* HEADROOM AT 450 FC
let headroom_m4 = @m.xprobe_m4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_m4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom_m3 = @m.xprobe_m3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_m3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m4_headroom_450fc_v min headroom_m4 from=230n to=260n
meas tran mirror_headroom_450fc_v min headroom_m3 from=230n to=260n
let headroom_450fc_v = min(m4_headroom_450fc_v, mirror_headroom_450fc_v)
print headroom_450fc_v
.endc
.end
