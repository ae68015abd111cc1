v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 0 -360 0 0 {name=p3 lab=HIT}
C {devices/ipin.sym} 0 -340 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MFP
W=2
L=0.15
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {follower, lvt: shift of 0.6 to 0.8 V keeps the pair and its tail saturated} 240 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=MFN
W=2
L=0.15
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
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 lab=VSS}
T {follower, as MFP} 580 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MSP
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=GP}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=VSS}
T {follower sink, three bias units, 30 uA: it alone pulls GP down into the pair gate} 920 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=MSN
W=6
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=GN}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 lab=VSS}
T {follower sink, as MSP} 1260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=M1
W=8
L=0.35
nf=2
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=GP}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 lab=IDLE}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 lab=VDD}
T {PMOS pair, lvt and wide: Vdsat 0.31 V at 55 uA, ss_hot} 1600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M2
W=8
L=0.35
nf=2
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=GN}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 lab=FIRE}
C {devices/lab_pin.sym} 220 300 0 1 {name=l24 lab=VDD}
T {PMOS pair, as M1} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 300 0 0 {name=M3
W=12
L=0.35
nf=6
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
C {devices/lab_pin.sym} 560 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 520 300 0 0 {name=l26 lab=PBIAS}
C {devices/lab_pin.sym} 560 330 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 560 300 0 1 {name=l28 lab=VDD}
T {tail, six units of M8, about 60 uA} 580 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 300 0 0 {name=M4
W=4
L=0.35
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
C {devices/lab_pin.sym} 900 270 0 1 {name=l29 lab=IDLE}
C {devices/lab_pin.sym} 860 300 0 0 {name=l30 lab=IDLE}
C {devices/lab_pin.sym} 900 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 900 300 0 1 {name=l32 lab=VSS}
T {diode load, lvt: its drain stays below the pair's gate plus Vt} 920 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 300 0 0 {name=M5
W=4
L=0.35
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
C {devices/lab_pin.sym} 1240 270 0 1 {name=l33 lab=FIRE}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l34 lab=FIRE}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l36 lab=VSS}
T {diode load, as M4} 1260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 300 0 0 {name=M8
W=2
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
C {devices/lab_pin.sym} 1580 270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l38 lab=PBIAS}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l39 lab=PBIAS}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l40 lab=VDD}
T {bias diode of the tail and the pull-up, one unit} 1600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M9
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l41 lab=PBIAS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 220 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l44 lab=VSS}
T {one bias unit, 10 uA into M8} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 600 0 0 {name=M6
W=8
L=0.35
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
C {devices/lab_pin.sym} 560 570 0 1 {name=l45 lab=SWING}
C {devices/lab_pin.sym} 520 600 0 0 {name=l46 lab=FIRE}
C {devices/lab_pin.sym} 560 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 560 600 0 1 {name=l48 lab=VSS}
T {output stage pull-down, twice M5, about 110 uA while firing} 580 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 600 0 0 {name=M7
W=4
L=0.35
nf=2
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
C {devices/lab_pin.sym} 900 570 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 860 600 0 0 {name=l50 lab=PBIAS}
C {devices/lab_pin.sym} 900 630 0 1 {name=l51 lab=SWING}
C {devices/lab_pin.sym} 900 600 0 1 {name=l52 lab=VDD}
T {output stage pull-up, two units of M8, a third of M6} 920 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 600 0 0 {name=M10
W=1.2
L=0.15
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
C {devices/lab_pin.sym} 1240 570 0 1 {name=l53 lab=HIT}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l54 lab=SWING}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l56 lab=VSS}
T {inverter drives HIT and buf_2; 1.2 um, as the layout helpers find no column in a narrower device} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M11
W=2.8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l58 lab=SWING}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l59 lab=HIT}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l60 lab=VDD}
T {inverter pull-up, 2.3 times M10 for even edges} 1600 520 0 0 0.2 0.2 {}
