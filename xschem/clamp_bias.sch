v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=VBN}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=VCL}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VSS}
T {REFERENCE CURRENT} 160 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSA
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VBPL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {10 uA, as a VBN reference unit} 270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MSB
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=VBPL}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {as MSA} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPD
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=VBPL}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=VBPL}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDD}
T {wide and long, so its copy keeps 20 uA within 0.2 V of VDD at ss_cold} 1110 -20 0 0 0.2 0.2 {}
T {LEVEL} 160 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPS
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l14 lab=VBPL}
C {devices/lab_pin.sym} 220 630 0 1 {name=l15 lab=VCL}
C {devices/lab_pin.sym} 220 600 0 1 {name=l16 lab=VDD}
T {as MPD} 270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 600 0 0 {name=RSH
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l17 lab=VCL}
C {devices/lab_pin.sym} 620 630 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 600 600 0 0 {name=l19 lab=VSS}
T {9.7 kohm, VCL 0.2 V above the copy of VCAS} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MRC
W=24
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l23 lab=SC}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l24 lab=VSS}
T {as MR4, so X follows VCAS} 1110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 600 0 0 {name=RRC
W=0.69
L=57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l25 lab=SC}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l27 lab=VSS}
T {as RR4} 1530 580 0 0 0.2 0.2 {}
T {DECOUPLING} 160 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CCL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l29 lab=VCL}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l30 lab=VSS}
T {0.8 pF, so the clamps' gate charge moves VCL little when they turn on} 270 1180 0 0 0.2 0.2 {}
