v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=PRE}
C {devices/ipin.sym} 0 -380 0 0 {name=p2 lab=REFERENCE}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=AC}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=AC_REPLICA}
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=VTHP}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=VTHN}
C {devices/ipin.sym} 0 -280 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} 0 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -240 0 0 {name=p9 lab=VSS}
T {MAIN COPY, PRE TO VTHP} 160 -140 0 0 0.4 0.4 {}
T {SENSE PAIR} 160 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M1A
W=80
L=1.65
nf=8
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l1 lab=D1A}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 lab=PRE}
C {devices/lab_pin.sym} 220 430 0 1 {name=l3 lab=T1}
C {devices/lab_pin.sym} 220 400 0 1 {name=l4 lab=VSS}
T {sense pair, 132 um2 for 0.41 mV offset sigma, which adds to the threshold; near weak inversion for gain} 240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=M1B
W=80
L=1.65
nf=8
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
C {devices/lab_pin.sym} 640 370 0 1 {name=l5 lab=D1B}
C {devices/lab_pin.sym} 600 400 0 0 {name=l6 lab=VTHP}
C {devices/lab_pin.sym} 640 430 0 1 {name=l7 lab=T1}
C {devices/lab_pin.sym} 640 400 0 1 {name=l8 lab=VSS}
T {as M1A, on the baseline} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MT1
W=6
L=0.5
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
C {devices/lab_pin.sym} 1060 370 0 1 {name=l9 lab=T1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l12 lab=VSS}
T {tail, 3 bias units of 2/0.5, 30 uA} 1080 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 400 0 0 {name=RLA
W=0.69
L=64
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l14 lab=D1A}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l15 lab=VSS}
T {load, 31 kohm for 0.46 V at 15 uA, gain near 8; 44 um2 for 0.2 mV of offset} 1500 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 400 0 0 {name=RLB
W=0.69
L=64
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 370 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1880 430 0 1 {name=l17 lab=D1B}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l18 lab=VSS}
T {as RLA} 1920 380 0 0 0.2 0.2 {}
T {SECOND STAGE} 160 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M3A
W=8
L=1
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l19 lab=D3A}
C {devices/lab_pin.sym} 180 800 0 0 {name=l20 lab=D1B}
C {devices/lab_pin.sym} 220 830 0 1 {name=l21 lab=T3}
C {devices/lab_pin.sym} 220 800 0 1 {name=l22 lab=VSS}
T {pair, 8 um2 for 1.8 mV offset sigma, 0.23 mV behind the first gain; larger gates slow the first pole} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M3B
W=8
L=1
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
C {devices/lab_pin.sym} 640 770 0 1 {name=l23 lab=D3B}
C {devices/lab_pin.sym} 600 800 0 0 {name=l24 lab=D1A}
C {devices/lab_pin.sym} 640 830 0 1 {name=l25 lab=T3}
C {devices/lab_pin.sym} 640 800 0 1 {name=l26 lab=VSS}
T {as M3A} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MT3
W=3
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
C {devices/lab_pin.sym} 1060 770 0 1 {name=l27 lab=T3}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l30 lab=VSS}
T {tail, 1.5 bias units, 15 uA} 1080 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 800 0 0 {name=RL3A
W=0.35
L=62
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l32 lab=D3A}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l33 lab=VSS}
T {load, 59 kohm for 0.44 V at 7.5 uA, gain near 10} 1500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 800 0 0 {name=RL3B
W=0.35
L=62
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l35 lab=D3B}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l36 lab=VSS}
T {as RL3A} 1920 780 0 0 0.2 0.2 {}
T {SINK AND SOURCE} 160 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M2A
W=2
L=0.5
nf=4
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
C {devices/lab_pin.sym} 220 1170 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l38 lab=D3A}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l39 lab=T2}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l40 lab=VSS}
T {W/L 16 times M2B, so M2B takes a seventeenth of the tail at rest; 1 um2 each, their offset a tenth of a millivolt behind both gains} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=M2B
W=0.5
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
C {devices/lab_pin.sym} 640 1170 0 1 {name=l41 lab=AC}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l42 lab=D3B}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l43 lab=T2}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l44 lab=VSS}
T {sink, 0.2 uA at rest, up to 3.5 uA on a lobe above the baseline, off on the pulse} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MT2
W=1
L=1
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
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l45 lab=T2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l48 lab=VSS}
T {tail, 3.5 uA} 1080 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1200 0 0 {name=M4A
W=1
L=1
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
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l50 lab=D3A}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l51 lab=T4}
C {devices/lab_pin.sym} 1480 1200 0 1 {name=l52 lab=VSS}
T {balanced pair that steers the source's current, so the pulse turns the source off as it turns the sink off} 1500 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 0 {name=M4B
W=1
L=1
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
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l53 lab=PB}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l54 lab=D3B}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l55 lab=T4}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l56 lab=VSS}
T {as M4A} 1920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MT4
W=1
L=1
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
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l57 lab=T4}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l60 lab=VSS}
T {tail, 3.5 uA, as MT2} 2340 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1200 0 0 {name=MPB
W=16
L=1
nf=8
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
C {devices/lab_pin.sym} 2740 1170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2700 1200 0 0 {name=l62 lab=PB}
C {devices/lab_pin.sym} 2740 1230 0 1 {name=l63 lab=PB}
C {devices/lab_pin.sym} 2740 1200 0 1 {name=l64 lab=VDD}
T {8 units of MUP: half of MT4 over 8 equals the sink's rest current} 2760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 1200 0 0 {name=MUP
W=2
L=1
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
C {devices/lab_pin.sym} 3160 1170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3120 1200 0 0 {name=l66 lab=PB}
C {devices/lab_pin.sym} 3160 1230 0 1 {name=l67 lab=AC}
C {devices/lab_pin.sym} 3160 1200 0 1 {name=l68 lab=VDD}
T {source into AC, 0.2 uA at rest, which keeps the sink just on; at most twice that on a lobe} 3180 1180 0 0 0.2 0.2 {}
T {BASELINE RESISTOR} 160 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=R2A
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l69 lab=AC}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l70 lab=R2M1}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l71 lab=VSS}
T {2 Mohm in twenty bars, so C1 keeps the pulse's charge while sink and source are off, and a train lifts the baseline by little in 1 us} 240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1600 0 0 {name=R2B
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l72 lab=R2M1}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l73 lab=R2M2}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l74 lab=VSS}
T {as R2A} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1600 0 0 {name=R2C
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l75 lab=R2M2}
C {devices/lab_pin.sym} 1040 1630 0 1 {name=l76 lab=R2M3}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l77 lab=VSS}
T {as R2A} 1080 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 1600 0 0 {name=R2D
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l78 lab=R2M3}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l79 lab=R2M4}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l80 lab=VSS}
T {as R2A} 1500 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 1600 0 0 {name=R2E
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 1570 0 1 {name=l81 lab=R2M4}
C {devices/lab_pin.sym} 1880 1630 0 1 {name=l82 lab=R2M5}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l83 lab=VSS}
T {as R2A} 1920 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1600 0 0 {name=R2F
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2300 1570 0 1 {name=l84 lab=R2M5}
C {devices/lab_pin.sym} 2300 1630 0 1 {name=l85 lab=R2M6}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l86 lab=VSS}
T {as R2A} 2340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 1600 0 0 {name=R2G
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l87 lab=R2M6}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l88 lab=R2M7}
C {devices/lab_pin.sym} 2700 1600 0 0 {name=l89 lab=VSS}
T {as R2A} 2760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3140 1600 0 0 {name=R2H
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3140 1570 0 1 {name=l90 lab=R2M7}
C {devices/lab_pin.sym} 3140 1630 0 1 {name=l91 lab=R2M8}
C {devices/lab_pin.sym} 3120 1600 0 0 {name=l92 lab=VSS}
T {as R2A} 3180 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3560 1600 0 0 {name=R2I
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3560 1570 0 1 {name=l93 lab=R2M8}
C {devices/lab_pin.sym} 3560 1630 0 1 {name=l94 lab=R2M9}
C {devices/lab_pin.sym} 3540 1600 0 0 {name=l95 lab=VSS}
T {as R2A} 3600 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3980 1600 0 0 {name=R2J
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3980 1570 0 1 {name=l96 lab=R2M9}
C {devices/lab_pin.sym} 3980 1630 0 1 {name=l97 lab=R2M10}
C {devices/lab_pin.sym} 3960 1600 0 0 {name=l98 lab=VSS}
T {as R2A} 4020 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 1600 0 0 {name=R2K
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4400 1570 0 1 {name=l99 lab=R2M10}
C {devices/lab_pin.sym} 4400 1630 0 1 {name=l100 lab=R2M11}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l101 lab=VSS}
T {as R2A} 4440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4820 1600 0 0 {name=R2L
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4820 1570 0 1 {name=l102 lab=R2M11}
C {devices/lab_pin.sym} 4820 1630 0 1 {name=l103 lab=R2M12}
C {devices/lab_pin.sym} 4800 1600 0 0 {name=l104 lab=VSS}
T {as R2A} 4860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 1600 0 0 {name=R2M
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5240 1570 0 1 {name=l105 lab=R2M12}
C {devices/lab_pin.sym} 5240 1630 0 1 {name=l106 lab=R2M13}
C {devices/lab_pin.sym} 5220 1600 0 0 {name=l107 lab=VSS}
T {as R2A} 5280 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5660 1600 0 0 {name=R2N
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5660 1570 0 1 {name=l108 lab=R2M13}
C {devices/lab_pin.sym} 5660 1630 0 1 {name=l109 lab=R2M14}
C {devices/lab_pin.sym} 5640 1600 0 0 {name=l110 lab=VSS}
T {as R2A} 5700 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6080 1600 0 0 {name=R2O
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6080 1570 0 1 {name=l111 lab=R2M14}
C {devices/lab_pin.sym} 6080 1630 0 1 {name=l112 lab=R2M15}
C {devices/lab_pin.sym} 6060 1600 0 0 {name=l113 lab=VSS}
T {as R2A} 6120 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 1600 0 0 {name=R2P
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6500 1570 0 1 {name=l114 lab=R2M15}
C {devices/lab_pin.sym} 6500 1630 0 1 {name=l115 lab=R2M16}
C {devices/lab_pin.sym} 6480 1600 0 0 {name=l116 lab=VSS}
T {as R2A} 6540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6920 1600 0 0 {name=R2Q
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6920 1570 0 1 {name=l117 lab=R2M16}
C {devices/lab_pin.sym} 6920 1630 0 1 {name=l118 lab=R2M17}
C {devices/lab_pin.sym} 6900 1600 0 0 {name=l119 lab=VSS}
T {as R2A} 6960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7340 1600 0 0 {name=R2R
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 7340 1570 0 1 {name=l120 lab=R2M17}
C {devices/lab_pin.sym} 7340 1630 0 1 {name=l121 lab=R2M18}
C {devices/lab_pin.sym} 7320 1600 0 0 {name=l122 lab=VSS}
T {as R2A} 7380 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7760 1600 0 0 {name=R2S
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 7760 1570 0 1 {name=l123 lab=R2M18}
C {devices/lab_pin.sym} 7760 1630 0 1 {name=l124 lab=R2M19}
C {devices/lab_pin.sym} 7740 1600 0 0 {name=l125 lab=VSS}
T {as R2A} 7800 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8180 1600 0 0 {name=R2T
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 8180 1570 0 1 {name=l126 lab=R2M19}
C {devices/lab_pin.sym} 8180 1630 0 1 {name=l127 lab=VTHP}
C {devices/lab_pin.sym} 8160 1600 0 0 {name=l128 lab=VSS}
T {as R2A} 8220 1580 0 0 0.2 0.2 {}
T {REPLICA COPY, REFERENCE TO VTHN} 160 2860 0 0 0.4 0.4 {}
T {SENSE PAIR} 160 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3400 0 0 {name=M1A_REPLICA
W=80
L=1.65
nf=8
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
C {devices/lab_pin.sym} 220 3370 0 1 {name=l129 lab=D1A_REPLICA}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l130 lab=REFERENCE}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l131 lab=T1_REPLICA}
C {devices/lab_pin.sym} 220 3400 0 1 {name=l132 lab=VSS}
T {as M1A} 240 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3400 0 0 {name=M1B_REPLICA
W=80
L=1.65
nf=8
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
C {devices/lab_pin.sym} 640 3370 0 1 {name=l133 lab=D1B_REPLICA}
C {devices/lab_pin.sym} 600 3400 0 0 {name=l134 lab=VTHN}
C {devices/lab_pin.sym} 640 3430 0 1 {name=l135 lab=T1_REPLICA}
C {devices/lab_pin.sym} 640 3400 0 1 {name=l136 lab=VSS}
T {as M1B} 660 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3400 0 0 {name=MT1_REPLICA
W=6
L=0.5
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
C {devices/lab_pin.sym} 1060 3370 0 1 {name=l137 lab=T1_REPLICA}
C {devices/lab_pin.sym} 1020 3400 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 1060 3430 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1060 3400 0 1 {name=l140 lab=VSS}
T {as MT1} 1080 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 3400 0 0 {name=RLA_REPLICA
W=0.69
L=64
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 3370 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1460 3430 0 1 {name=l142 lab=D1A_REPLICA}
C {devices/lab_pin.sym} 1440 3400 0 0 {name=l143 lab=VSS}
T {as RLA} 1500 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 3400 0 0 {name=RLB_REPLICA
W=0.69
L=64
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 3370 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1880 3430 0 1 {name=l145 lab=D1B_REPLICA}
C {devices/lab_pin.sym} 1860 3400 0 0 {name=l146 lab=VSS}
T {as RLB} 1920 3380 0 0 0.2 0.2 {}
T {SECOND STAGE} 160 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3800 0 0 {name=M3A_REPLICA
W=8
L=1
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
C {devices/lab_pin.sym} 220 3770 0 1 {name=l147 lab=D3A_REPLICA}
C {devices/lab_pin.sym} 180 3800 0 0 {name=l148 lab=D1B_REPLICA}
C {devices/lab_pin.sym} 220 3830 0 1 {name=l149 lab=T3_REPLICA}
C {devices/lab_pin.sym} 220 3800 0 1 {name=l150 lab=VSS}
T {as M3A} 240 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3800 0 0 {name=M3B_REPLICA
W=8
L=1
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
C {devices/lab_pin.sym} 640 3770 0 1 {name=l151 lab=D3B_REPLICA}
C {devices/lab_pin.sym} 600 3800 0 0 {name=l152 lab=D1A_REPLICA}
C {devices/lab_pin.sym} 640 3830 0 1 {name=l153 lab=T3_REPLICA}
C {devices/lab_pin.sym} 640 3800 0 1 {name=l154 lab=VSS}
T {as M3B} 660 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3800 0 0 {name=MT3_REPLICA
W=3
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
C {devices/lab_pin.sym} 1060 3770 0 1 {name=l155 lab=T3_REPLICA}
C {devices/lab_pin.sym} 1020 3800 0 0 {name=l156 lab=VBN}
C {devices/lab_pin.sym} 1060 3830 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 1060 3800 0 1 {name=l158 lab=VSS}
T {as MT3} 1080 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 3800 0 0 {name=RL3A_REPLICA
W=0.35
L=62
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 3770 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1460 3830 0 1 {name=l160 lab=D3A_REPLICA}
C {devices/lab_pin.sym} 1440 3800 0 0 {name=l161 lab=VSS}
T {as RL3A} 1500 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 3800 0 0 {name=RL3B_REPLICA
W=0.35
L=62
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 3770 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 1880 3830 0 1 {name=l163 lab=D3B_REPLICA}
C {devices/lab_pin.sym} 1860 3800 0 0 {name=l164 lab=VSS}
T {as RL3B} 1920 3780 0 0 0.2 0.2 {}
T {SINK AND SOURCE} 160 4060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4200 0 0 {name=M2A_REPLICA
W=2
L=0.5
nf=4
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
C {devices/lab_pin.sym} 220 4170 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l166 lab=D3A_REPLICA}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l167 lab=T2_REPLICA}
C {devices/lab_pin.sym} 220 4200 0 1 {name=l168 lab=VSS}
T {as M2A} 240 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4200 0 0 {name=M2B_REPLICA
W=0.5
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
C {devices/lab_pin.sym} 640 4170 0 1 {name=l169 lab=AC_REPLICA}
C {devices/lab_pin.sym} 600 4200 0 0 {name=l170 lab=D3B_REPLICA}
C {devices/lab_pin.sym} 640 4230 0 1 {name=l171 lab=T2_REPLICA}
C {devices/lab_pin.sym} 640 4200 0 1 {name=l172 lab=VSS}
T {as M2B} 660 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4200 0 0 {name=MT2_REPLICA
W=1
L=1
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
C {devices/lab_pin.sym} 1060 4170 0 1 {name=l173 lab=T2_REPLICA}
C {devices/lab_pin.sym} 1020 4200 0 0 {name=l174 lab=VBN}
C {devices/lab_pin.sym} 1060 4230 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1060 4200 0 1 {name=l176 lab=VSS}
T {as MT2} 1080 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4200 0 0 {name=M4A_REPLICA
W=1
L=1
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
C {devices/lab_pin.sym} 1480 4170 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1440 4200 0 0 {name=l178 lab=D3A_REPLICA}
C {devices/lab_pin.sym} 1480 4230 0 1 {name=l179 lab=T4_REPLICA}
C {devices/lab_pin.sym} 1480 4200 0 1 {name=l180 lab=VSS}
T {as M4A} 1500 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 4200 0 0 {name=M4B_REPLICA
W=1
L=1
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
C {devices/lab_pin.sym} 1900 4170 0 1 {name=l181 lab=PB_REPLICA}
C {devices/lab_pin.sym} 1860 4200 0 0 {name=l182 lab=D3B_REPLICA}
C {devices/lab_pin.sym} 1900 4230 0 1 {name=l183 lab=T4_REPLICA}
C {devices/lab_pin.sym} 1900 4200 0 1 {name=l184 lab=VSS}
T {as M4B} 1920 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 4200 0 0 {name=MT4_REPLICA
W=1
L=1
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
C {devices/lab_pin.sym} 2320 4170 0 1 {name=l185 lab=T4_REPLICA}
C {devices/lab_pin.sym} 2280 4200 0 0 {name=l186 lab=VBN}
C {devices/lab_pin.sym} 2320 4230 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2320 4200 0 1 {name=l188 lab=VSS}
T {as MT4} 2340 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 4200 0 0 {name=MPB_REPLICA
W=16
L=1
nf=8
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
C {devices/lab_pin.sym} 2740 4170 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2700 4200 0 0 {name=l190 lab=PB_REPLICA}
C {devices/lab_pin.sym} 2740 4230 0 1 {name=l191 lab=PB_REPLICA}
C {devices/lab_pin.sym} 2740 4200 0 1 {name=l192 lab=VDD}
T {as MPB} 2760 4180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 4200 0 0 {name=MUP_REPLICA
W=2
L=1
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
C {devices/lab_pin.sym} 3160 4170 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 3120 4200 0 0 {name=l194 lab=PB_REPLICA}
C {devices/lab_pin.sym} 3160 4230 0 1 {name=l195 lab=AC_REPLICA}
C {devices/lab_pin.sym} 3160 4200 0 1 {name=l196 lab=VDD}
T {as MUP} 3180 4180 0 0 0.2 0.2 {}
T {BASELINE RESISTOR} 160 4460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 4600 0 0 {name=R2A_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 200 4570 0 1 {name=l197 lab=AC_REPLICA}
C {devices/lab_pin.sym} 200 4630 0 1 {name=l198 lab=R2M_REPLICA1}
C {devices/lab_pin.sym} 180 4600 0 0 {name=l199 lab=VSS}
T {as R2A} 240 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 4600 0 0 {name=R2B_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 620 4570 0 1 {name=l200 lab=R2M_REPLICA1}
C {devices/lab_pin.sym} 620 4630 0 1 {name=l201 lab=R2M_REPLICA2}
C {devices/lab_pin.sym} 600 4600 0 0 {name=l202 lab=VSS}
T {as R2B} 660 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 4600 0 0 {name=R2C_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 4570 0 1 {name=l203 lab=R2M_REPLICA2}
C {devices/lab_pin.sym} 1040 4630 0 1 {name=l204 lab=R2M_REPLICA3}
C {devices/lab_pin.sym} 1020 4600 0 0 {name=l205 lab=VSS}
T {as R2C} 1080 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 4600 0 0 {name=R2D_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 4570 0 1 {name=l206 lab=R2M_REPLICA3}
C {devices/lab_pin.sym} 1460 4630 0 1 {name=l207 lab=R2M_REPLICA4}
C {devices/lab_pin.sym} 1440 4600 0 0 {name=l208 lab=VSS}
T {as R2D} 1500 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 4600 0 0 {name=R2E_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1880 4570 0 1 {name=l209 lab=R2M_REPLICA4}
C {devices/lab_pin.sym} 1880 4630 0 1 {name=l210 lab=R2M_REPLICA5}
C {devices/lab_pin.sym} 1860 4600 0 0 {name=l211 lab=VSS}
T {as R2E} 1920 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 4600 0 0 {name=R2F_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2300 4570 0 1 {name=l212 lab=R2M_REPLICA5}
C {devices/lab_pin.sym} 2300 4630 0 1 {name=l213 lab=R2M_REPLICA6}
C {devices/lab_pin.sym} 2280 4600 0 0 {name=l214 lab=VSS}
T {as R2F} 2340 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 4600 0 0 {name=R2G_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2720 4570 0 1 {name=l215 lab=R2M_REPLICA6}
C {devices/lab_pin.sym} 2720 4630 0 1 {name=l216 lab=R2M_REPLICA7}
C {devices/lab_pin.sym} 2700 4600 0 0 {name=l217 lab=VSS}
T {as R2G} 2760 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3140 4600 0 0 {name=R2H_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3140 4570 0 1 {name=l218 lab=R2M_REPLICA7}
C {devices/lab_pin.sym} 3140 4630 0 1 {name=l219 lab=R2M_REPLICA8}
C {devices/lab_pin.sym} 3120 4600 0 0 {name=l220 lab=VSS}
T {as R2H} 3180 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3560 4600 0 0 {name=R2I_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3560 4570 0 1 {name=l221 lab=R2M_REPLICA8}
C {devices/lab_pin.sym} 3560 4630 0 1 {name=l222 lab=R2M_REPLICA9}
C {devices/lab_pin.sym} 3540 4600 0 0 {name=l223 lab=VSS}
T {as R2I} 3600 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3980 4600 0 0 {name=R2J_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3980 4570 0 1 {name=l224 lab=R2M_REPLICA9}
C {devices/lab_pin.sym} 3980 4630 0 1 {name=l225 lab=R2M_REPLICA10}
C {devices/lab_pin.sym} 3960 4600 0 0 {name=l226 lab=VSS}
T {as R2J} 4020 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 4600 0 0 {name=R2K_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4400 4570 0 1 {name=l227 lab=R2M_REPLICA10}
C {devices/lab_pin.sym} 4400 4630 0 1 {name=l228 lab=R2M_REPLICA11}
C {devices/lab_pin.sym} 4380 4600 0 0 {name=l229 lab=VSS}
T {as R2K} 4440 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4820 4600 0 0 {name=R2L_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 4820 4570 0 1 {name=l230 lab=R2M_REPLICA11}
C {devices/lab_pin.sym} 4820 4630 0 1 {name=l231 lab=R2M_REPLICA12}
C {devices/lab_pin.sym} 4800 4600 0 0 {name=l232 lab=VSS}
T {as R2L} 4860 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 4600 0 0 {name=R2M_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5240 4570 0 1 {name=l233 lab=R2M_REPLICA12}
C {devices/lab_pin.sym} 5240 4630 0 1 {name=l234 lab=R2M_REPLICA13}
C {devices/lab_pin.sym} 5220 4600 0 0 {name=l235 lab=VSS}
T {as R2M} 5280 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5660 4600 0 0 {name=R2N_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 5660 4570 0 1 {name=l236 lab=R2M_REPLICA13}
C {devices/lab_pin.sym} 5660 4630 0 1 {name=l237 lab=R2M_REPLICA14}
C {devices/lab_pin.sym} 5640 4600 0 0 {name=l238 lab=VSS}
T {as R2N} 5700 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6080 4600 0 0 {name=R2O_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6080 4570 0 1 {name=l239 lab=R2M_REPLICA14}
C {devices/lab_pin.sym} 6080 4630 0 1 {name=l240 lab=R2M_REPLICA15}
C {devices/lab_pin.sym} 6060 4600 0 0 {name=l241 lab=VSS}
T {as R2O} 6120 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 4600 0 0 {name=R2P_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6500 4570 0 1 {name=l242 lab=R2M_REPLICA15}
C {devices/lab_pin.sym} 6500 4630 0 1 {name=l243 lab=R2M_REPLICA16}
C {devices/lab_pin.sym} 6480 4600 0 0 {name=l244 lab=VSS}
T {as R2P} 6540 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6920 4600 0 0 {name=R2Q_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 6920 4570 0 1 {name=l245 lab=R2M_REPLICA16}
C {devices/lab_pin.sym} 6920 4630 0 1 {name=l246 lab=R2M_REPLICA17}
C {devices/lab_pin.sym} 6900 4600 0 0 {name=l247 lab=VSS}
T {as R2Q} 6960 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7340 4600 0 0 {name=R2R_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 7340 4570 0 1 {name=l248 lab=R2M_REPLICA17}
C {devices/lab_pin.sym} 7340 4630 0 1 {name=l249 lab=R2M_REPLICA18}
C {devices/lab_pin.sym} 7320 4600 0 0 {name=l250 lab=VSS}
T {as R2R} 7380 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7760 4600 0 0 {name=R2S_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 7760 4570 0 1 {name=l251 lab=R2M_REPLICA18}
C {devices/lab_pin.sym} 7760 4630 0 1 {name=l252 lab=R2M_REPLICA19}
C {devices/lab_pin.sym} 7740 4600 0 0 {name=l253 lab=VSS}
T {as R2S} 7800 4580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8180 4600 0 0 {name=R2T_REPLICA
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 8180 4570 0 1 {name=l254 lab=R2M_REPLICA19}
C {devices/lab_pin.sym} 8180 4630 0 1 {name=l255 lab=VTHN}
C {devices/lab_pin.sym} 8160 4600 0 0 {name=l256 lab=VSS}
T {as R2T} 8220 4580 0 0 0.2 0.2 {}
