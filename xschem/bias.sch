v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=VB1}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=VCAS}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=VBPC}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=VBH}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=VSS}
T {REFERENCE} 160 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNIA
W=4
L=2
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=NI}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {IBIAS diode, long for output resistance} 270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MNIB
W=4
L=2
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
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 lab=NI}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=VSS}
T {IBIAS diode} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MNIC
W=10
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 lab=NI}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {low-voltage cascode, Vgs below the Vth of MNI} 1110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MNRA
W=4
L=2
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
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 lab=NR}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 lab=VSS}
T {reference sink, as MNIA} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MNRB
W=4
L=2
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
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 lab=NR}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 lab=VSS}
T {reference sink} 1950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=MNRC
W=10
L=0.5
nf=1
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=VSS}
T {as MNIC, equal Vds on both mirrors} 2370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 0 0 0 {name=MPR
W=4.4
L=1
nf=1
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
C {devices/lab_pin.sym} 2740 30 0 1 {name=l25 lab=PR}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l27 lab=SDR}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l28 lab=VDD}
T {one finger of IB1 at a fifth of its width, 20 uA, on RDR as IB1 on its source resistors} 2790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 0 0 0 {name=MCR
W=8
L=0.35
nf=1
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
C {devices/lab_pin.sym} 3160 30 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 3160 -30 0 1 {name=l31 lab=PR}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l32 lab=VDD}
T {one finger of the IB1 cascode, 8 um} 3210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3560 0 0 0 {name=RB
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3560 -30 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 3560 30 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 3540 0 0 0 {name=l35 lab=VSS}
T {5.2 kohm, VBPC 0.1 V below VBP, so MC1 gets back the 0.1 V of the source resistors and both IB1 devices stay saturated at ss_hot} 3630 -20 0 0 0.2 0.2 {}
T {REPLICAS} 160 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPB1
W=4.4
L=1
nf=1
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
C {devices/lab_pin.sym} 220 630 0 1 {name=l36 lab=VB1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 220 570 0 1 {name=l38 lab=SDB1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l39 lab=VDD}
T {20 uA, no cascode for headroom} 270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 600 0 0 {name=MR1
W=16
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
C {devices/lab_pin.sym} 640 570 0 1 {name=l40 lab=VB1}
C {devices/lab_pin.sym} 600 600 0 0 {name=l41 lab=VB1}
C {devices/lab_pin.sym} 640 630 0 1 {name=l42 lab=S1}
C {devices/lab_pin.sym} 640 600 0 1 {name=l43 lab=VSS}
T {M1 replica at its current density} 690 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=RR1
W=0.69
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l44 lab=S1}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l46 lab=VSS}
T {26.6 kohm, IN near 0.54 V at tt and 0.47 V with low passives, so M2 and M3 keep their gain} 1110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 600 0 0 {name=MPB2
W=4.4
L=1
nf=1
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
C {devices/lab_pin.sym} 1480 630 0 1 {name=l47 lab=VCAS}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l48 lab=VBP}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l49 lab=SDB2}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l50 lab=VDD}
T {20 uA, no cascode for headroom} 1530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 600 0 0 {name=MR4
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
C {devices/lab_pin.sym} 1900 570 0 1 {name=l51 lab=VCAS}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l52 lab=VCAS}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l53 lab=S4}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l54 lab=VSS}
T {M4 replica at M4's density of 0.83 uA/um} 1950 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 600 0 0 {name=RR4
W=0.69
L=57
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 570 0 0 {name=l55 lab=S4}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l57 lab=VSS}
T {27.6 kohm, 1 kohm over RR1, so MD sits 19 mV above IN and a mirror unit keeps its saturation at 450 fC at ff_hot} 2370 580 0 0 0.2 0.2 {}
T {VBN AND VBH} 160 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MPVBN
W=4.4
L=1
nf=1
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
C {devices/lab_pin.sym} 220 1230 0 1 {name=l58 lab=PCVBN}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l60 lab=SDVBN}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l61 lab=VDD}
T {20 uA, as MPR} 270 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1200 0 0 {name=MCVBN
W=8
L=0.35
nf=1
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
C {devices/lab_pin.sym} 640 1230 0 1 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l63 lab=VBPC}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l64 lab=PCVBN}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l65 lab=VDD}
T {cascode, as MCR} 690 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MDVBNA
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
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l67 lab=VBN}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l69 lab=VSS}
T {10 uA reference unit} 1110 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=MDVBNB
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
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l71 lab=VBN}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l73 lab=VSS}
T {10 uA reference unit} 1530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1200 0 0 {name=MPVBH
W=4.4
L=1
nf=1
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
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l74 lab=PCVBH}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l75 lab=VBP}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l76 lab=SDVBH}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l77 lab=VDD}
T {20 uA, as MPR} 1950 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1200 0 0 {name=MCVBH
W=8
L=0.35
nf=1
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
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l78 lab=VBH}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l79 lab=VBPC}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l80 lab=PCVBH}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l81 lab=VDD}
T {cascode, as MCR} 2370 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1200 0 0 {name=MDVBHA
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
C {devices/lab_pin.sym} 2740 1170 0 1 {name=l82 lab=VBH}
C {devices/lab_pin.sym} 2700 1200 0 0 {name=l83 lab=VBH}
C {devices/lab_pin.sym} 2740 1230 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2740 1200 0 1 {name=l85 lab=VSS}
T {10 uA reference unit} 2790 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1200 0 0 {name=MDVBHB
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
C {devices/lab_pin.sym} 3160 1170 0 1 {name=l86 lab=VBH}
C {devices/lab_pin.sym} 3120 1200 0 0 {name=l87 lab=VBH}
C {devices/lab_pin.sym} 3160 1230 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 3160 1200 0 1 {name=l89 lab=VSS}
T {10 uA reference unit} 3210 1180 0 0 0.2 0.2 {}
T {DECOUPLING} 160 1660 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=CBC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l90 lab=VBPC}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l91 lab=VDD}
T {0.8 pF} 270 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1800 0 0 {name=CBV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l92 lab=VCAS}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l93 lab=VSS}
T {0.8 pF} 690 1780 0 0 0.2 0.2 {}
T {SOURCE RESISTORS} 160 2260 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=RDR
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l201 lab=SDR}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l202 lab=VSS}
T {5.2 kohm, 0.1 V at 20 uA as RD1A at 100 uA, so VBP sets IB1 and IB2 through the same drop} 270 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2400 0 0 {name=RDB1
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l204 lab=SDB1}
C {devices/lab_pin.sym} 600 2400 0 0 {name=l205 lab=VSS}
T {as RDR} 690 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 2400 0 0 {name=RDB2
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2370 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 1040 2430 0 0 {name=l207 lab=SDB2}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l208 lab=VSS}
T {as RDR} 1110 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 2400 0 0 {name=RDVBN
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 2370 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=l210 lab=SDVBN}
C {devices/lab_pin.sym} 1440 2400 0 0 {name=l211 lab=VSS}
T {as RDR} 1530 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 2400 0 0 {name=RDVBH
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 2370 0 0 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 1880 2430 0 0 {name=l213 lab=SDVBH}
C {devices/lab_pin.sym} 1860 2400 0 0 {name=l214 lab=VSS}
T {as RDR} 1950 2380 0 0 0.2 0.2 {}
