v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 0 -360 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 0 -340 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=84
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {input pair, 42 um2 for 0.79 mV offset sigma; L 0.5 keeps the gate's overlap, and so PRE's load, lower than a wider short pair} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
W=84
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {input pair, W/L 168 at 0.2 mA a side for a gain of 3.7 at tt} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
W=80
L=0.5
nf=40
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
T {tail, 40 bias units of 2/0.5, 0.40 mA, so stage 1 drives stage 2's larger gates from 1.2 kohm} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R1
W=5.73
L=20
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l15 lab=VSS}
T {load, 1.2 kohm for 0.25 V below VDD, so stage 1 gains 3.7 at tt and stage 2 weighs less} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R2
W=5.73
L=20
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=VSS}
T {load, 115 um2 for a 0.22 mV offset share} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M4
W=4
L=0.35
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 lab=OUTN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l22 lab=VDD}
T {clamp, standard Vt so it stays off at rest at ff_hot, twice disc_stage's for twice the current} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M5
W=4
L=0.35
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 lab=OUTP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l26 lab=VDD}
T {clamp, as M4} 240 140 0 0 0.2 0.2 {}
