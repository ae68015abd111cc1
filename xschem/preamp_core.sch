v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=YD}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=YG}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=PRE}
C {devices/opin.sym} -400 -520 0 0 {name=p12 lab=REFERENCE}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=AC}
C {devices/iopin.sym} -400 -480 0 0 {name=p13 lab=AC_REPLICA}
C {devices/ipin.sym} -400 -460 0 0 {name=p6 lab=VB1}
C {devices/ipin.sym} -400 -440 0 0 {name=p7 lab=VCAS}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -400 -400 0 0 {name=p9 lab=VBPC}
C {devices/ipin.sym} -400 -300 0 0 {name=p14 lab=VCL}
C {devices/iopin.sym} -400 -380 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p11 lab=VSS}
T {FVF INPUT} 160 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=400
L=0.25
nf=40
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=YD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=VB1F}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {gm1 11 mS at 0.5 mA, L 0.25 for ro1 and loop gain} 270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MP1
W=110
L=1
nf=5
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
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=SD1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=P1}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VDD}
T {IB1 0.5 mA in 5 fingers of 22 um interleaved with IB2, gm/I near 5, each finger on its own 1 kohm source resistor} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MC1
W=200
L=0.35
nf=10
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=P1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=VBPC}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=YD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDD}
T {IB1 cascode, 10 fingers of 20 um for a low Vdsat above Y} 1110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 0 0 0 {name=RC
W=2.85
L=63
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l13 lab=YD}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l14 lab=YC}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l15 lab=VSS}
T {Rc 7.3 kohm, loop gain above 5 at 30 MHz with the source resistors, phase margin 60 deg at ss_cold} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l16 lab=YC}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l17 lab=VSS}
T {Cc 5 pF in four kit-sized units with their bottom plates on VSS} 1950 -20 0 0 0.2 0.2 {}
T {MIRROR ROW} 160 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MD1
W=28
L=0.42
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 630 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l21 lab=VSS}
T {dummy unit, off} 270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 600 0 0 {name=M3A
W=28
L=0.42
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
C {devices/lab_pin.sym} 640 570 0 1 {name=l22 lab=MD}
C {devices/lab_pin.sym} 600 600 0 0 {name=l23 lab=YG}
C {devices/lab_pin.sym} 640 630 0 1 {name=l24 lab=S3A}
C {devices/lab_pin.sym} 640 600 0 1 {name=l25 lab=VSS}
T {mirror unit, as M2} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=M3B
W=28
L=0.42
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
C {devices/lab_pin.sym} 1060 570 0 1 {name=l26 lab=MD}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l27 lab=YG}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l28 lab=S3B}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l29 lab=VSS}
T {mirror unit, as M2} 1110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 600 0 0 {name=M3C
W=28
L=0.42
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
C {devices/lab_pin.sym} 1480 570 0 1 {name=l30 lab=MD}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l31 lab=YG}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l32 lab=S3C}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l33 lab=VSS}
T {mirror unit, as M2} 1530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 600 0 0 {name=M2
W=28
L=0.42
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
C {devices/lab_pin.sym} 1900 570 0 1 {name=l34 lab=IN}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l35 lab=YG}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l36 lab=S2}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l37 lab=VSS}
T {unit 11.8 um2 for the 1 to 6 match, lvt lowers Y} 1950 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 600 0 0 {name=M3D
W=28
L=0.42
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
C {devices/lab_pin.sym} 2320 570 0 1 {name=l38 lab=MD}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l39 lab=YG}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l40 lab=S3D}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l41 lab=VSS}
T {mirror unit, as M2} 2370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 600 0 0 {name=M3E
W=28
L=0.42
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
C {devices/lab_pin.sym} 2740 570 0 1 {name=l42 lab=MD}
C {devices/lab_pin.sym} 2700 600 0 0 {name=l43 lab=YG}
C {devices/lab_pin.sym} 2740 630 0 1 {name=l44 lab=S3E}
C {devices/lab_pin.sym} 2740 600 0 1 {name=l45 lab=VSS}
T {mirror unit, as M2} 2790 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 600 0 0 {name=M3F
W=28
L=0.42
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
C {devices/lab_pin.sym} 3160 570 0 1 {name=l46 lab=MD}
C {devices/lab_pin.sym} 3120 600 0 0 {name=l47 lab=YG}
C {devices/lab_pin.sym} 3160 630 0 1 {name=l48 lab=S3F}
C {devices/lab_pin.sym} 3160 600 0 1 {name=l49 lab=VSS}
T {mirror unit, as M2} 3210 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 600 0 0 {name=MD2
W=28
L=0.42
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
C {devices/lab_pin.sym} 3580 570 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 3540 600 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 3580 630 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 3580 600 0 1 {name=l53 lab=VSS}
T {dummy unit, off} 3630 580 0 0 0.2 0.2 {}
T {MIRROR SOURCE RESISTORS} 160 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RS3A
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l54 lab=S3A}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l56 lab=VSS}
T {as RS2} 270 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1200 0 0 {name=RS3B
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l57 lab=S3B}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l59 lab=VSS}
T {as RS2} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1200 0 0 {name=RS3C
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l60 lab=S3C}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l62 lab=VSS}
T {as RS2} 1110 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1200 0 0 {name=RS2
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l63 lab=S2}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l65 lab=VSS}
T {200 ohm, gm R near 0.7, lowers M2 noise and the 1 to 6 error} 1530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1200 0 0 {name=RS3D
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 1170 0 0 {name=l66 lab=S3D}
C {devices/lab_pin.sym} 1880 1230 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l68 lab=VSS}
T {as RS2} 1950 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=RS3E
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l69 lab=S3E}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l71 lab=VSS}
T {as RS2} 2370 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1200 0 0 {name=RS3F
W=5.73
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l72 lab=S3F}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 2700 1200 0 0 {name=l74 lab=VSS}
T {as RS2} 2790 1180 0 0 0.2 0.2 {}
T {IB2} 160 1660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MP2
W=616
L=1
nf=28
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
C {devices/lab_pin.sym} 220 1770 0 1 {name=l75 lab=SD2}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l77 lab=P2}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l78 lab=VDD}
T {IB2, 28 fingers as MP1's, each on its own source resistor, so IB2 is 5.6 IB1} 270 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1800 0 0 {name=MC2
W=1120
L=0.35
nf=56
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
C {devices/lab_pin.sym} 640 1770 0 1 {name=l79 lab=P2}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l80 lab=VBPC}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l81 lab=MD}
C {devices/lab_pin.sym} 640 1800 0 1 {name=l82 lab=VDD}
T {IB2 cascode, 56 fingers as MC1's} 690 1780 0 0 0.2 0.2 {}
T {SOURCE RESISTORS} 160 1960 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 2100 0 0 {name=RD1A
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l301 lab=SD1}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l302 lab=VSS}
T {1 kohm for one 100 uA finger, 0.1 V, halves the noise of IB1; one resistor a finger keeps the 5.6 ratio; W 1.41 so that each unit fits above its finger in the drawn row, whose pitch of 3.03 um a 2.85 um unit exceeds, and L 3.41 for the same 1.04 kohm with the kit's end resistance} 270 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2100 0 0 {name=RD1B
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l304 lab=SD1}
C {devices/lab_pin.sym} 600 2100 0 0 {name=l305 lab=VSS}
T {as RD1A} 690 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2100 0 0 {name=RD1C
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l307 lab=SD1}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l308 lab=VSS}
T {as RD1A} 1110 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2100 0 0 {name=RD1D
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 2070 0 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 1460 2130 0 0 {name=l310 lab=SD1}
C {devices/lab_pin.sym} 1440 2100 0 0 {name=l311 lab=VSS}
T {as RD1A} 1530 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2100 0 0 {name=RD1E
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 2070 0 0 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 1880 2130 0 0 {name=l313 lab=SD1}
C {devices/lab_pin.sym} 1860 2100 0 0 {name=l314 lab=VSS}
T {as RD1A} 1950 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2100 0 0 {name=RD2A
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2070 0 0 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 2300 2130 0 0 {name=l316 lab=SD2}
C {devices/lab_pin.sym} 2280 2100 0 0 {name=l317 lab=VSS}
T {as RD1A, one a finger of MP2} 2370 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 2100 0 0 {name=RD2B
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 2070 0 0 {name=l318 lab=VDD}
C {devices/lab_pin.sym} 2720 2130 0 0 {name=l319 lab=SD2}
C {devices/lab_pin.sym} 2700 2100 0 0 {name=l320 lab=VSS}
T {as RD1A} 2790 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3140 2100 0 0 {name=RD2C
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 2070 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 3140 2130 0 0 {name=l322 lab=SD2}
C {devices/lab_pin.sym} 3120 2100 0 0 {name=l323 lab=VSS}
T {as RD1A} 3210 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3560 2100 0 0 {name=RD2D
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3560 2070 0 0 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 3560 2130 0 0 {name=l325 lab=SD2}
C {devices/lab_pin.sym} 3540 2100 0 0 {name=l326 lab=VSS}
T {as RD1A} 3630 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3980 2100 0 0 {name=RD2E
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3980 2070 0 0 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 3980 2130 0 0 {name=l328 lab=SD2}
C {devices/lab_pin.sym} 3960 2100 0 0 {name=l329 lab=VSS}
T {as RD1A} 4050 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 2100 0 0 {name=RD2F
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4400 2070 0 0 {name=l330 lab=VDD}
C {devices/lab_pin.sym} 4400 2130 0 0 {name=l331 lab=SD2}
C {devices/lab_pin.sym} 4380 2100 0 0 {name=l332 lab=VSS}
T {as RD1A} 4470 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4820 2100 0 0 {name=RD2G
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4820 2070 0 0 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 4820 2130 0 0 {name=l334 lab=SD2}
C {devices/lab_pin.sym} 4800 2100 0 0 {name=l335 lab=VSS}
T {as RD1A} 4890 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 2100 0 0 {name=RD2H
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5240 2070 0 0 {name=l336 lab=VDD}
C {devices/lab_pin.sym} 5240 2130 0 0 {name=l337 lab=SD2}
C {devices/lab_pin.sym} 5220 2100 0 0 {name=l338 lab=VSS}
T {as RD1A} 5310 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5660 2100 0 0 {name=RD2I
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5660 2070 0 0 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 5660 2130 0 0 {name=l340 lab=SD2}
C {devices/lab_pin.sym} 5640 2100 0 0 {name=l341 lab=VSS}
T {as RD1A} 5730 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2260 0 0 {name=RD2J
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 200 2290 0 0 {name=l343 lab=SD2}
C {devices/lab_pin.sym} 180 2260 0 0 {name=l344 lab=VSS}
T {as RD1A} 270 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2260 0 0 {name=RD2K
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l345 lab=VDD}
C {devices/lab_pin.sym} 620 2290 0 0 {name=l346 lab=SD2}
C {devices/lab_pin.sym} 600 2260 0 0 {name=l347 lab=VSS}
T {as RD1A} 690 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2260 0 0 {name=RD2L
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2230 0 0 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 1040 2290 0 0 {name=l349 lab=SD2}
C {devices/lab_pin.sym} 1020 2260 0 0 {name=l350 lab=VSS}
T {as RD1A} 1110 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2260 0 0 {name=RD2M
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 1460 2290 0 0 {name=l352 lab=SD2}
C {devices/lab_pin.sym} 1440 2260 0 0 {name=l353 lab=VSS}
T {as RD1A} 1530 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2260 0 0 {name=RD2N
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 2230 0 0 {name=l354 lab=VDD}
C {devices/lab_pin.sym} 1880 2290 0 0 {name=l355 lab=SD2}
C {devices/lab_pin.sym} 1860 2260 0 0 {name=l356 lab=VSS}
T {as RD1A} 1950 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2260 0 0 {name=RD2O
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2230 0 0 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 2300 2290 0 0 {name=l358 lab=SD2}
C {devices/lab_pin.sym} 2280 2260 0 0 {name=l359 lab=VSS}
T {as RD1A} 2370 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 2260 0 0 {name=RD2P
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 2230 0 0 {name=l360 lab=VDD}
C {devices/lab_pin.sym} 2720 2290 0 0 {name=l361 lab=SD2}
C {devices/lab_pin.sym} 2700 2260 0 0 {name=l362 lab=VSS}
T {as RD1A} 2790 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3140 2260 0 0 {name=RD2Q
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 2230 0 0 {name=l363 lab=VDD}
C {devices/lab_pin.sym} 3140 2290 0 0 {name=l364 lab=SD2}
C {devices/lab_pin.sym} 3120 2260 0 0 {name=l365 lab=VSS}
T {as RD1A} 3210 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3560 2260 0 0 {name=RD2R
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3560 2230 0 0 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 3560 2290 0 0 {name=l367 lab=SD2}
C {devices/lab_pin.sym} 3540 2260 0 0 {name=l368 lab=VSS}
T {as RD1A} 3630 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3980 2260 0 0 {name=RD2S
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3980 2230 0 0 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 3980 2290 0 0 {name=l370 lab=SD2}
C {devices/lab_pin.sym} 3960 2260 0 0 {name=l371 lab=VSS}
T {as RD1A} 4050 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 2260 0 0 {name=RD2T
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4400 2230 0 0 {name=l372 lab=VDD}
C {devices/lab_pin.sym} 4400 2290 0 0 {name=l373 lab=SD2}
C {devices/lab_pin.sym} 4380 2260 0 0 {name=l374 lab=VSS}
T {as RD1A} 4470 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4820 2260 0 0 {name=RD2U
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4820 2230 0 0 {name=l375 lab=VDD}
C {devices/lab_pin.sym} 4820 2290 0 0 {name=l376 lab=SD2}
C {devices/lab_pin.sym} 4800 2260 0 0 {name=l377 lab=VSS}
T {as RD1A} 4890 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 2260 0 0 {name=RD2V
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5240 2230 0 0 {name=l378 lab=VDD}
C {devices/lab_pin.sym} 5240 2290 0 0 {name=l379 lab=SD2}
C {devices/lab_pin.sym} 5220 2260 0 0 {name=l380 lab=VSS}
T {as RD1A} 5310 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5660 2260 0 0 {name=RD2W
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5660 2230 0 0 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 5660 2290 0 0 {name=l382 lab=SD2}
C {devices/lab_pin.sym} 5640 2260 0 0 {name=l383 lab=VSS}
T {as RD1A} 5730 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2420 0 0 {name=RD2X
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2390 0 0 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 200 2450 0 0 {name=l385 lab=SD2}
C {devices/lab_pin.sym} 180 2420 0 0 {name=l386 lab=VSS}
T {as RD1A} 270 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2420 0 0 {name=RD2Y
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 2390 0 0 {name=l387 lab=VDD}
C {devices/lab_pin.sym} 620 2450 0 0 {name=l388 lab=SD2}
C {devices/lab_pin.sym} 600 2420 0 0 {name=l389 lab=VSS}
T {as RD1A} 690 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2420 0 0 {name=RD2Z
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2390 0 0 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 1040 2450 0 0 {name=l391 lab=SD2}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l392 lab=VSS}
T {as RD1A} 1110 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2420 0 0 {name=RD2AA
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 2390 0 0 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 1460 2450 0 0 {name=l394 lab=SD2}
C {devices/lab_pin.sym} 1440 2420 0 0 {name=l395 lab=VSS}
T {as RD1A} 1530 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2420 0 0 {name=RD2AB
W=1.41
L=3.41
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 2390 0 0 {name=l396 lab=VDD}
C {devices/lab_pin.sym} 1880 2450 0 0 {name=l397 lab=SD2}
C {devices/lab_pin.sym} 1860 2420 0 0 {name=l398 lab=VSS}
T {as RD1A} 1950 2400 0 0 0.2 0.2 {}
T {I-V STAGE AND SHAPING} 160 2560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2700 0 0 {name=M4
W=240
L=0.25
nf=24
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
C {devices/lab_pin.sym} 220 2670 0 1 {name=l115 lab=IVOUT}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l116 lab=VCAS}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l117 lab=MD}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l118 lab=VSS}
T {wide for a small Vgs step at 450 fC, with MR4 at its density so MD sits just above IN} 270 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2700 0 0 {name=R1
W=2.85
L=19.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 620 2730 0 0 {name=l120 lab=IVOUT}
C {devices/lab_pin.sym} 600 2700 0 0 {name=l121 lab=VSS}
T {2.5 kohm, so the 30 fC peak stays inside 40 to 60 mV from ff_hot to ss_cold with the extracted restorer and its routes on PRE, with a tail short enough for 1.2e8/s; IVOUT rests near 1.1 V at ss_hot} 690 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2700 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2670 0 0 {name=l122 lab=IVOUT}
C {devices/lab_pin.sym} 1040 2730 0 0 {name=l123 lab=VDD}
T {50 fF: C1 in series with PRE's load now holds the IVOUT pole, and a short pulse leaves less 8.33 ns later} 1110 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2700 0 0 {name=C1 model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2670 0 0 {name=l124 lab=AC}
C {devices/lab_pin.sym} 1460 2730 0 0 {name=l125 lab=IVOUT}
T {1.5 pF; with R2 of 2 Mohm in the restorer cell it keeps the pulse's charge while the restorer's sink is off} 1530 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2700 0 0 {name=RS
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2670 0 0 {name=l129 lab=AC}
C {devices/lab_pin.sym} 2300 2730 0 0 {name=l130 lab=PRE}
C {devices/lab_pin.sym} 2280 2700 0 0 {name=l131 lab=VSS}
T {1.2 kohm with the first pair's and the restorer's gates on PRE, about 0.7 ns; the restorer senses PRE, so this pole is inside its loop} 2370 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 2700 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2670 0 0 {name=l132 lab=PRE}
C {devices/lab_pin.sym} 2720 2730 0 0 {name=l133 lab=VSS}
T {10 fF, the kit's smallest: the first pair's gates (0.19 to 0.24 pF) and the route now hold PRE's pole, and a larger C3 takes the 30 fC peak under 40 mV at ff_hot} 2790 2680 0 0 0.2 0.2 {}
T {DECOUPLING} 160 3160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3300 0 0 {name=CB1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 3270 0 0 {name=l134 lab=VB1F}
C {devices/lab_pin.sym} 200 3330 0 0 {name=l135 lab=VSS}
T {4 pF in four kit-sized units behind RFB1, holds the M1 gate} 270 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 3300 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 0 0 {name=l136 lab=VBP}
C {devices/lab_pin.sym} 620 3330 0 0 {name=l137 lab=VDD}
T {1.8 pF, filters reference noise on IB1 and IB2} 690 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3300 0 0 {name=CMD model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3270 0 0 {name=l157 lab=MD}
C {devices/lab_pin.sym} 1040 3330 0 0 {name=l158 lab=VDD}
T {0.45 pF, adds to IB2's output capacitance so that VDD reaches MD as it reaches the mirror through IB1's, and M4 stays quiet up to 200 MHz; sized for the hot corners} 1110 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 3300 0 0 {name=RFB1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 3270 0 0 {name=l399 lab=VB1}
C {devices/lab_pin.sym} 1460 3330 0 0 {name=l400 lab=VB1F}
C {devices/lab_pin.sym} 1440 3300 0 0 {name=l401 lab=VSS}
T {about 100 kohm into CB1, so the noise of the VB1 replica stops at 0.4 MHz; the gate draws no current} 1530 3280 0 0 0.2 0.2 {}
T {REFERENCE REPLICA} 160 3760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3900 0 0 {name=M4_REPLICA
W=240
L=0.25
nf=24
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
C {devices/lab_pin.sym} 220 3870 0 1 {name=l138 lab=IVOUT_REPLICA}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 220 3930 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l141 lab=VSS}
T {off, as M4, gives the replica M4's drain capacitance} 270 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 3900 0 0 {name=R1_REPLICA
W=2.85
L=19.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 3870 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 620 3930 0 0 {name=l143 lab=IVOUT_REPLICA}
C {devices/lab_pin.sym} 600 3900 0 0 {name=l144 lab=VSS}
T {as R1, carries no current so its IVOUT sits at VDD} 690 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3900 0 0 {name=C2_REPLICA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3870 0 0 {name=l145 lab=IVOUT_REPLICA}
C {devices/lab_pin.sym} 1040 3930 0 0 {name=l146 lab=VDD}
T {as C2} 1110 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 3900 0 0 {name=C1_REPLICA model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 3870 0 0 {name=l147 lab=AC_REPLICA}
C {devices/lab_pin.sym} 1460 3930 0 0 {name=l148 lab=IVOUT_REPLICA}
T {as C1} 1530 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 3900 0 0 {name=RS_REPLICA
W=0.69
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 3870 0 0 {name=l152 lab=AC_REPLICA}
C {devices/lab_pin.sym} 2300 3930 0 0 {name=l153 lab=REFERENCE}
C {devices/lab_pin.sym} 2280 3900 0 0 {name=l154 lab=VSS}
T {as Rs} 2370 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 3900 0 0 {name=C3_REPLICA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3870 0 0 {name=l155 lab=REFERENCE}
C {devices/lab_pin.sym} 2720 3930 0 0 {name=l156 lab=VSS}
T {as C3, with the first pair's other gate} 2790 3880 0 0 0.2 0.2 {}
T {CLAMPS AND VCAS} 160 4360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4500 0 0 {name=MCL
W=24
L=0.15
nf=4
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
C {devices/lab_pin.sym} 220 4470 0 1 {name=l402 lab=VDD}
C {devices/lab_pin.sym} 180 4500 0 0 {name=l403 lab=VCL}
C {devices/lab_pin.sym} 220 4530 0 1 {name=l404 lab=IVOUT}
C {devices/lab_pin.sym} 220 4500 0 1 {name=l405 lab=VSS}
T {IVOUT clamp, a follower from VCL, which clamp_bias holds a fixed step above VCAS, so it holds IVOUT just above M4's edge of saturation at every corner; 24 um keeps M4 saturated to 450 fC at ss_hot and 24 uA} 270 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 4500 0 0 {name=MCL_REPLICA
W=24
L=0.15
nf=4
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
C {devices/lab_pin.sym} 640 4470 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 600 4500 0 0 {name=l407 lab=VCL}
C {devices/lab_pin.sym} 640 4530 0 1 {name=l408 lab=IVOUT_REPLICA}
C {devices/lab_pin.sym} 640 4500 0 1 {name=l409 lab=VSS}
T {as MCL, its capacitance on the replica's IVOUT} 690 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 4500 0 0 {name=CVCAS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 4470 0 0 {name=l410 lab=VCAS}
C {devices/lab_pin.sym} 1040 4530 0 0 {name=l411 lab=VSS}
T {0.8 pF at M4's gate, so the kick of a large charge on VCAS is halved and leaves no tail at 20 ns} 1110 4480 0 0 0.2 0.2 {}
