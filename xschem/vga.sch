v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -320 -300 0 0 0.4 0.4 {}
T {LOADS} -160 -680 0 0 0.4 0.4 {}
T {CURRENT SINKS} -340 80 0 0 0.4 0.4 {}
T {DEGENERATION} 180 -360 0 0 0.4 0.4 {}
T {GAIN DECODE} -360 480 0 0 0.4 0.4 {}
T {WIRE LOADS} 2100 -560 0 0 0.4 0.4 {}
T {lvt for headroom at ss_cold} -300 -260 0 0 0.25 0.25 {}
T {61 times the diode, L=0.5 for output resistance} 40 360 0 0 0.25 0.25 {}
T {two in parallel, 100 ohm a side} -80 -600 0 0 0.25 0.25 {}
T {state 0, always in} 180 -290 0 0 0.25 0.25 {}
T {MSW0 is held on so that the state-0 branch carries a
switch-like resistance. The range then tracks the
on-resistance of MSW3 over temperature and depends
less on the poly spread.} 180 180 0 0 0.25 0.25 {}
T {state 1 and up} 580 -290 0 0 0.25 0.25 {}
T {state 2 and up} 980 -290 0 0 0.25 0.25 {}
T {state 3 only, switch alone} 1700 -290 0 0 0.25 0.25 {}
T {about 11 ohm on at tt} 1780 0 0 0 0.25 0.25 {}
T {switch about a quarter
of its branch} 690 -85 0 0 0.25 0.25 {}
T {The state-3 branch is the switch alone because a poly
resistor this small is mostly head resistance. Its
on-resistance moves with temperature and sets most of
the range spread over corners.} 1440 180 0 0 0.25 0.25 {}
T {minimum logic, the code is static} -360 545 0 0 0.25 0.25 {}
T {wire estimate} 2120 -350 0 0 0.25 0.25 {}
T {wire estimate} -380 300 0 0 0.25 0.25 {}
T {thermometer: t1 = G1 | G0, t2 = G1, t3 = G1 & G0} -360 520 0 0 0.25 0.25 {}
C {devices/ipin.sym} -440 -1000 0 0 {name=p1 lab=IN_P}
C {devices/ipin.sym} -440 -970 0 0 {name=p2 lab=IN_N}
C {devices/opin.sym} -340 -1000 0 0 {name=p3 lab=OUT_P}
C {devices/opin.sym} -340 -970 0 0 {name=p4 lab=OUT_N}
C {devices/ipin.sym} -440 -940 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} -440 -910 0 0 {name=p6 lab=G0}
C {devices/ipin.sym} -440 -880 0 0 {name=p7 lab=IBIAS}
C {devices/iopin.sym} -340 -940 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -340 -910 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -120 -500 0 0 {name=RDN1
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 -500 0 0 {name=RDN2
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2080 -500 0 1 {name=RDP1
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1860 -500 0 1 {name=RDP2
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -340 0 0 {name=MINA
L=0.15
W=240
nf=48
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -340 0 1 {name=MINB
L=0.15
W=240
nf=48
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
C {sky130_fd_pr/nfet_01v8.sym} -20 300 0 0 {name=MSINKA
L=0.5
W=1220
nf=244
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 1 {name=MSINKB
L=0.5
W=1220
nf=244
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
C {sky130_fd_pr/nfet_01v8.sym} -140 300 0 1 {name=MDIODE
L=0.5
W=20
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
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -180 0 0 {name=RDEG0A1
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 -180 0 0 {name=RDEG0A2
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 0 {name=MSW0
L=0.15
W=16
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
C {sky130_fd_pr/res_high_po_5p73.sym} 200 60 0 0 {name=RDEG0B1
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 60 0 0 {name=RDEG0B2
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -180 0 0 {name=RDEG1A1
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 -180 0 0 {name=RDEG1A2
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 580 -60 0 0 {name=MSW1
L=0.15
W=40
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
C {sky130_fd_pr/res_high_po_5p73.sym} 600 60 0 0 {name=RDEG1B1
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 60 0 0 {name=RDEG1B2
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -180 0 0 {name=RDEG2A1
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 -180 0 0 {name=RDEG2A2
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1360 -180 0 0 {name=RDEG2A3
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 -180 0 0 {name=RDEG2A4
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 980 -60 0 0 {name=MSW2
L=0.15
W=80
nf=16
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
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 60 0 0 {name=RDEG2B1
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 60 0 0 {name=RDEG2B2
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1360 60 0 0 {name=RDEG2B3
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 60 0 0 {name=RDEG2B4
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 0 {name=MSW3
L=0.15
W=150
nf=30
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
C {sky130_fd_pr/pfet_01v8.sym} -200 640 0 0 {name=MNORP1
L=0.15
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} -200 740 0 0 {name=MNORP0
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -200 880 0 0 {name=MNORN1
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNORN0
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 240 700 0 0 {name=MINV1P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 240 880 0 0 {name=MINV1N
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=MINV2P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MINV2N
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=MINV3P
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MINV3N
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MNANDP1
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MNANDP0
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MNANDN1
L=0.15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 940 0 0 {name=MNANDN0
L=0.15
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 700 0 0 {name=MINV4P
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 880 0 0 {name=MINV4N
L=0.15
W=2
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
C {devices/capa.sym} 2160 -410 0 1 {name=CwOUTP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -200 -410 0 0 {name=CwOUTN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -280 240 0 0 {name=CwIBIAS
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -400 -620 2080 -620 {lab=}
N -400 440 1960 440 {lab=}
N -120 -530 -120 -620 {lab=}
N 100 -530 100 -620 {lab=}
N 2080 -530 2080 -620 {lab=}
N 1860 -530 1860 -620 {lab=}
N -260 -440 -200 -440 {lab=}
N -200 -440 -120 -440 {lab=}
N -120 -440 0 -440 {lab=}
N 0 -440 100 -440 {lab=}
N -120 -470 -120 -440 {lab=}
N 100 -470 100 -440 {lab=}
N 2220 -440 2160 -440 {lab=}
N 2160 -440 2080 -440 {lab=}
N 2080 -440 1960 -440 {lab=}
N 1960 -440 1860 -440 {lab=}
N 2080 -470 2080 -440 {lab=}
N 1860 -470 1860 -440 {lab=}
N 0 -440 0 -370 {lab=}
N 1960 -440 1960 -370 {lab=}
N -40 -340 -80 -340 {lab=}
N 2000 -340 2040 -340 {lab=}
N 0 -310 0 -240 {lab=}
N 0 -240 0 270 {lab=}
N 1960 -310 1960 140 {lab=}
N 1960 140 1960 270 {lab=}
N 0 330 0 440 {lab=}
N 1960 330 1960 440 {lab=}
N -120 300 -100 300 {lab=}
N -100 300 -40 300 {lab=}
N -100 300 -100 240 {lab=}
N -100 240 -160 240 {lab=}
N -160 270 -160 240 {lab=}
N -160 240 -160 180 {lab=}
N -160 180 -200 180 {lab=}
N -200 180 -320 180 {lab=}
N -160 330 -160 440 {lab=}
N 0 -240 1760 -240 {lab=}
N 200 140 1960 140 {lab=}
N 200 -240 200 -210 {lab=}
N 200 -150 200 -120 {lab=}
N 380 -240 380 -210 {lab=}
N 380 -150 380 -120 {lab=}
N 200 0 200 30 {lab=}
N 200 90 200 140 {lab=}
N 380 0 380 30 {lab=}
N 380 90 380 140 {lab=}
N 200 -120 380 -120 {lab=}
N 200 0 380 0 {lab=}
N 200 -90 200 -120 {lab=}
N 200 -30 200 0 {lab=}
N 600 -240 600 -210 {lab=}
N 600 -150 600 -120 {lab=}
N 780 -240 780 -210 {lab=}
N 780 -150 780 -120 {lab=}
N 600 0 600 30 {lab=}
N 600 90 600 140 {lab=}
N 780 0 780 30 {lab=}
N 780 90 780 140 {lab=}
N 600 -120 780 -120 {lab=}
N 600 0 780 0 {lab=}
N 600 -90 600 -120 {lab=}
N 600 -30 600 0 {lab=}
N 1000 -240 1000 -210 {lab=}
N 1000 -150 1000 -120 {lab=}
N 1180 -240 1180 -210 {lab=}
N 1180 -150 1180 -120 {lab=}
N 1360 -240 1360 -210 {lab=}
N 1360 -150 1360 -120 {lab=}
N 1540 -240 1540 -210 {lab=}
N 1540 -150 1540 -120 {lab=}
N 1000 0 1000 30 {lab=}
N 1000 90 1000 140 {lab=}
N 1180 0 1180 30 {lab=}
N 1180 90 1180 140 {lab=}
N 1360 0 1360 30 {lab=}
N 1360 90 1360 140 {lab=}
N 1540 0 1540 30 {lab=}
N 1540 90 1540 140 {lab=}
N 1000 -120 1540 -120 {lab=}
N 1000 0 1540 0 {lab=}
N 1000 -90 1000 -120 {lab=}
N 1000 -30 1000 0 {lab=}
N 1760 -240 1760 -90 {lab=}
N 1760 -30 1760 140 {lab=}
N -280 180 -280 210 {lab=}
N -180 610 -180 600 {lab=}
N -180 670 -180 710 {lab=}
N -180 770 -180 800 {lab=}
N -180 800 -180 850 {lab=}
N -180 800 20 800 {lab=}
N 20 800 20 850 {lab=}
N -180 910 -180 1000 {lab=}
N 20 910 20 1000 {lab=}
N 260 670 260 600 {lab=}
N 260 910 260 1000 {lab=}
N 220 700 200 700 {lab=}
N 200 700 200 800 {lab=}
N 200 800 200 880 {lab=}
N 200 880 220 880 {lab=}
N 260 730 260 790 {lab=}
N 260 790 260 850 {lab=}
N 20 800 200 800 {lab=}
N 260 790 360 790 {lab=}
N 640 670 640 600 {lab=}
N 640 910 640 1000 {lab=}
N 600 700 580 700 {lab=}
N 580 700 580 790 {lab=}
N 580 790 580 880 {lab=}
N 580 880 600 880 {lab=}
N 640 730 640 790 {lab=}
N 640 790 640 850 {lab=}
N 520 790 580 790 {lab=}
N 860 670 860 600 {lab=}
N 860 910 860 1000 {lab=}
N 820 700 800 700 {lab=}
N 800 700 800 790 {lab=}
N 800 790 800 880 {lab=}
N 800 880 820 880 {lab=}
N 860 730 860 790 {lab=}
N 860 790 860 850 {lab=}
N 640 790 800 790 {lab=}
N 860 790 960 790 {lab=}
N 1220 670 1220 600 {lab=}
N 1420 670 1420 600 {lab=}
N 1220 730 1220 780 {lab=}
N 1220 780 1220 810 {lab=}
N 1420 730 1420 780 {lab=}
N 1420 780 1220 780 {lab=}
N 1220 870 1220 910 {lab=}
N 1220 970 1220 1000 {lab=}
N 1660 670 1660 600 {lab=}
N 1660 910 1660 1000 {lab=}
N 1620 700 1600 700 {lab=}
N 1600 700 1600 780 {lab=}
N 1600 780 1600 880 {lab=}
N 1600 880 1620 880 {lab=}
N 1660 730 1660 790 {lab=}
N 1660 790 1660 850 {lab=}
N 1420 780 1600 780 {lab=}
N 1660 790 1760 790 {lab=}
N -260 600 1660 600 {lab=}
N -260 1000 1660 1000 {lab=}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 440 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -500 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -500 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -440 0 0 {name=l7 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l8 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 0 -340 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 -340 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l11 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 2040 -340 0 1 {name=l12 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 0 300 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -160 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 180 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_wire.sym} 0 -160 0 0 {name=l18 sig_type=std_logic lab=source_a}
C {devices/lab_wire.sym} 1960 60 0 1 {name=l19 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 60 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 300 -120 0 0 {name=l26 sig_type=std_logic lab=step0_a}
C {devices/lab_wire.sym} 300 0 0 0 {name=l27 sig_type=std_logic lab=step0_b}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 60 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l33 sig_type=std_logic lab=therm1}
C {devices/lab_wire.sym} 700 -120 0 0 {name=l34 sig_type=std_logic lab=step1_a}
C {devices/lab_wire.sym} 700 0 0 0 {name=l35 sig_type=std_logic lab=step1_b}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 60 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l45 sig_type=std_logic lab=therm2}
C {devices/lab_wire.sym} 1460 -120 0 0 {name=l46 sig_type=std_logic lab=step2_a}
C {devices/lab_wire.sym} 1460 0 0 0 {name=l47 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l49 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} -200 -380 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 -380 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 270 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 640 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 740 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 880 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -180 690 0 1 {name=l57 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -220 640 0 0 {name=l58 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -220 740 0 0 {name=l59 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -220 880 0 0 {name=l60 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l61 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 260 700 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 880 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 100 800 0 0 {name=l64 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} 360 790 0 1 {name=l65 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 640 700 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 880 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 790 0 0 {name=l68 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 860 700 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 880 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 790 0 0 {name=l71 sig_type=std_logic lab=therm2_b}
C {devices/lab_pin.sym} 960 790 0 1 {name=l72 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1220 890 0 1 {name=l77 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l78 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l79 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l80 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l81 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1660 700 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 780 0 0 {name=l84 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 1760 790 0 1 {name=l85 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} -260 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -260 1000 0 0 {name=l87 sig_type=std_logic lab=VSS}
