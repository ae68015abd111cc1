v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=VBH}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=12
L=0.15
nf=3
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=OUTN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {cross pair, wide for a loop gain near 3 on stage 3} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2
W=12
L=0.15
nf=3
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {as M1, 4.0 to 5.5 mV hysteresis over the corners} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
W=28
L=0.5
nf=14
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
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=VBH}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {tail, 14 bias units, 0.14 mA} 880 -60 0 0 0.2 0.2 {}
