baseline restorer alone, a lobe above the baseline on PRE and on REFERENCE
* SUPPLY AND REFERENCES
VDD supply 0 {vdd}
RDD supply vdd 1 noisy=0
VTHP vthp_source 0 1.1
RTHP vthp_source vthp 50 noisy=0
VTHN vthn_source 0 1.075
RTHN vthn_source vthn 50 noisy=0

* BIAS
* VBN is a diode of two 2/0.5 units fed by a 20 uA bench source, as in disc_offset.
IBN vdd vbn 20u
XBN1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IVOUT
* One source stands for both IVOUT nodes, through R1 of the core. It steps up by 40 mV at 50 ns,
* which leaves a lobe above the baseline on AC, and back down at 150 ns, a step on the pulse's side.
VSTEP step 0 pwl(0 {vdd - 0.4} 50n {vdd - 0.4} 51n {vdd - 0.36} 150n {vdd - 0.36} 151n {vdd - 0.4})
XR1 ivout step 0 sky130_fd_pr__res_high_po W=2.85 L=14.5
XR1_REPLICA ivout_replica step 0 sky130_fd_pr__res_high_po W=2.85 L=14.5

* LOADS
* C1, Rs and the first pair's gates as the core and the discriminator give them.
XC1 ac ivout sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
XRS pre ac 0 sky130_fd_pr__res_high_po W=0.69 L=1.5
XCPRE pre 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
XC1_REPLICA ac_replica ivout_replica sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1
XRS_REPLICA reference ac_replica 0 sky130_fd_pr__res_high_po W=0.69 L=1.5
XCPRE_REPLICA reference 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* DEVICE UNDER TEST
xrestorer pre reference ac ac_replica vthp vthn vbn vdd 0 restorer

.control
set num_threads=1
save v(pre) v(reference) v(vthp) v(vthn)
tran 10p 250n 0 20p

let main = (v(pre) - v(vthp)) * 1000
let copy = (v(reference) - v(vthn)) * 1000

* REST
meas tran rest_main avg main from=40n to=50n
meas tran rest_copy avg copy from=40n to=50n
let rest_offset_mv = rest_main - rest_copy
print rest_offset_mv

* LOBE
* The time from the step until PRE is back within 1 mV of its rest, for each copy.
meas tran lobe_main max main from=50n to=70n
meas tran lobe_copy max copy from=50n to=70n
let lobe_main_mv = lobe_main - rest_main
let lobe_copy_mv = lobe_copy - rest_copy
let main_high = main - rest_main
let copy_high = copy - rest_copy
meas tran back_main when main_high=1 fall=last from=50n to=150n
meas tran back_copy when copy_high=1 fall=last from=50n to=150n
let lobe_settle_ns = (back_main - 50n) * 1e9
let copy_settle_ns = (back_copy - 50n) * 1e9
print lobe_main_mv lobe_copy_mv lobe_settle_ns copy_settle_ns

* PULSE SIDE
* After the step down PRE sits below its rest, where the restorer only pulls weakly; its drift
* back over 20 ns is printed.
meas tran low_main min main from=150n to=160n
meas tran low_later find main at=180n
let drop_mv = low_main - rest_main
let drift_20ns_mv = low_later - low_main
print drop_mv drift_20ns_mv
.endc
.end
