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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=4
L=0.15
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=FIRE}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {switching pair} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
W=4
L=0.15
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=IDLE}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
W=24
L=0.5
nf=12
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
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {tail, 12 bias units, 0.12 mA} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M4
W=4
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
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 lab=IDLE}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 lab=IDLE}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 lab=VDD}
T {diode loads, VSG kept low for headroom} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=M5
W=4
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
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=FIRE}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 lab=FIRE}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6
W=4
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=IDLE}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=SWING}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDD}
T {pull-up copy, 1:1} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7
W=4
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=FIRE}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=MIRROR}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=VDD}
T {copy into the NMOS mirror, 1:1} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 1 {name=l29 lab=MIRROR}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 lab=MIRROR}
C {devices/lab_pin.sym} 540 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 200 0 1 {name=l32 lab=VSS}
T {pull-down mirror, 1:1} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 lab=SWING}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 lab=MIRROR}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=M10
W=0.84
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
C {devices/lab_pin.sym} 1180 170 0 1 {name=l37 lab=HIT}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l38 lab=SWING}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l40 lab=VSS}
T {inverter drives HIT and buf_2} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l41 lab=HIT}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l42 lab=SWING}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l44 lab=VDD}
T {switching pair, as M1} 560 -60 0 0 0.2 0.2 {}
T {diode load, as M4} 1520 -60 0 0 0.2 0.2 {}
T {pull-down mirror, as M8} 880 140 0 0 0.2 0.2 {}
T {inverter pull-up, 2.4 times M10 for even edges} 1520 140 0 0 0.2 0.2 {}
