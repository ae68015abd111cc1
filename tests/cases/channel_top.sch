v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -40 -160 -40 {lab=IN}
N -240 0 -160 0 {lab=VTHP}
N -240 20 -160 20 {lab=VTHN}
N -240 40 -160 40 {lab=IBIAS}
N 160 -40 240 -40 {lab=HIT}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
C {channel.sym} 0 0 0 0 {name=x1}
C {devices/ipin.sym} -240 -40 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -240 0 0 0 {name=p2 lab=VTHP}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=VTHN}
C {devices/ipin.sym} -240 40 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} 240 -40 0 0 {name=p5 lab=HIT}
C {devices/iopin.sym} 0 -140 3 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 140 1 0 {name=p7 lab=VSS}
