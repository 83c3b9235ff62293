v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} 140 -620 0 0 0.4 0.4 {}
T {LOADS} 140 -840 0 0 0.4 0.4 {}
T {CURRENT SINKS} 140 -400 0 0 0.4 0.4 {}
T {DEGENERATION} 880 -620 0 0 0.4 0.4 {}
T {GAIN DECODE} -60 -20 0 0 0.4 0.4 {}
T {WIRE LOADS} 780 -840 0 0 0.4 0.4 {}
T {lvt for headroom at ss_cold} 220 -560 0 0 0.25 0.25 {}
T {61 times the diode, L=0.5 for output resistance} 220 -260 0 0 0.25 0.25 {}
T {two in parallel, 100 ohm a side} 340 -720 0 0 0.25 0.25 {}
T {state 0, always in} 820 -560 0 0 0.25 0.25 {}
T {MSW0 is held on so that the state-0 branch carries a switch-like resistance. The range then tracks the on-resistance of MSW3 over temperature and depends less on the poly spread.} 700 -160 0 0 0.25 0.25 {}
T {state 1 and up} 1060 -540 0 0 0.25 0.25 {}
T {state 2 and up} 1290 -540 0 0 0.25 0.25 {}
T {state 3 only, switch alone} 1820 -430 0 0 0.25 0.25 {}
T {about 11 ohm on at tt} 1820 -330 0 0 0.25 0.25 {}
T {switch about a quarter of its branch} 1120 -390 0 0 0.25 0.25 {}
T {The state-3 branch is the switch alone because a poly resistor this small is mostly head resistance. Its on-resistance moves with temperature and sets most of the range spread over corners.} 1300 -160 0 0 0.25 0.25 {}
T {minimum logic, the code is static} -60 430 0 0 0.25 0.25 {}
T {wire estimate} 780 -640 0 0 0.25 0.25 {}
T {wire estimate} -240 -240 0 0 0.25 0.25 {}
T {thermometer: t1 = G1 | G0, t2 = G1, t3 = G1 & G0} -60 400 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=IN_P}
C {devices/ipin.sym} -400 -970 0 0 {name=p2 lab=IN_N}
C {devices/opin.sym} -300 -1000 0 0 {name=p3 lab=OUT_P}
C {devices/opin.sym} -300 -970 0 0 {name=p4 lab=OUT_N}
C {devices/ipin.sym} -400 -940 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} -400 -910 0 0 {name=p6 lab=G0}
C {devices/ipin.sym} -400 -880 0 0 {name=p7 lab=IBIAS}
C {devices/iopin.sym} -300 -940 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -910 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -740 0 0 {name=RDN1
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -710 0 0 {name=l2 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -740 0 0 {name=RDN2
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -770 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -710 0 0 {name=l5 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 -740 0 0 {name=RDP1
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -710 0 0 {name=l8 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 580 -740 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -740 0 0 {name=RDP2
L=2.2
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -710 0 0 {name=l11 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 680 -740 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -520 0 0 {name=MINA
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
C {devices/lab_pin.sym} 200 -550 0 0 {name=l13 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 160 -520 0 0 {name=l14 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 200 -490 0 0 {name=l15 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 200 -520 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -520 0 0 {name=MINB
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
C {devices/lab_pin.sym} 640 -550 0 0 {name=l17 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l18 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 640 -490 0 0 {name=l19 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 640 -520 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=MSINKA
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
C {devices/lab_pin.sym} 200 -330 0 0 {name=l21 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MSINKB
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
C {devices/lab_pin.sym} 640 -330 0 0 {name=l25 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=MDIODE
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
C {devices/lab_pin.sym} -80 -330 0 0 {name=l29 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -480 0 0 {name=RDEG0A1
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l33 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l34 sig_type=std_logic lab=step0_a}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 -480 0 0 {name=RDEG0A2
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -510 0 0 {name=l154 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l155 sig_type=std_logic lab=step0_a}
C {devices/lab_pin.sym} 960 -480 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -380 0 0 {name=MSW0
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
C {devices/lab_pin.sym} 900 -410 0 0 {name=l157 sig_type=std_logic lab=step0_a}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -350 0 0 {name=l159 sig_type=std_logic lab=step0_b}
C {devices/lab_pin.sym} 900 -380 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -250 0 0 {name=RDEG0B1
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l161 sig_type=std_logic lab=step0_b}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l162 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 -250 0 0 {name=RDEG0B2
L=1.19
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l164 sig_type=std_logic lab=step0_b}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l165 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 960 -250 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -480 0 0 {name=RDEG1A1
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -510 0 0 {name=l36 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l37 sig_type=std_logic lab=step1_a}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 -480 0 0 {name=RDEG1A2
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -510 0 0 {name=l142 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l143 sig_type=std_logic lab=step1_a}
C {devices/lab_pin.sym} 1160 -480 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -380 0 0 {name=MSW1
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
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l39 sig_type=std_logic lab=step1_a}
C {devices/lab_pin.sym} 1060 -380 0 0 {name=l40 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l41 sig_type=std_logic lab=step1_b}
C {devices/lab_pin.sym} 1100 -380 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -250 0 0 {name=RDEG1B1
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l43 sig_type=std_logic lab=step1_b}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l44 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 -250 0 0 {name=RDEG1B2
L=1.82
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l145 sig_type=std_logic lab=step1_b}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l146 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1160 -250 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 -480 0 0 {name=RDEG2A1
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -510 0 0 {name=l46 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l47 sig_type=std_logic lab=step2_a}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 -480 0 0 {name=RDEG2A2
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -510 0 0 {name=l49 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l50 sig_type=std_logic lab=step2_a}
C {devices/lab_pin.sym} 1360 -480 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1460 -480 0 0 {name=RDEG2A3
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -510 0 0 {name=l52 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1460 -450 0 0 {name=l53 sig_type=std_logic lab=step2_a}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 -480 0 0 {name=RDEG2A4
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -510 0 0 {name=l148 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1540 -450 0 0 {name=l149 sig_type=std_logic lab=step2_a}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -380 0 0 {name=MSW2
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
C {devices/lab_pin.sym} 1380 -410 0 0 {name=l55 sig_type=std_logic lab=step2_a}
C {devices/lab_pin.sym} 1340 -380 0 0 {name=l56 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l57 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 -250 0 0 {name=RDEG2B1
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l59 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l60 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1380 -250 0 0 {name=RDEG2B2
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l62 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l63 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1460 -250 0 0 {name=RDEG2B3
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -280 0 0 {name=l65 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l66 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1440 -250 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1540 -250 0 0 {name=RDEG2B4
L=0.69
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1540 -280 0 0 {name=l151 sig_type=std_logic lab=step2_b}
C {devices/lab_pin.sym} 1540 -220 0 0 {name=l152 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -380 0 0 {name=MSW3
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
C {devices/lab_pin.sym} 1800 -410 0 0 {name=l68 sig_type=std_logic lab=source_a}
C {devices/lab_pin.sym} 1760 -380 0 0 {name=l69 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 1800 -350 0 0 {name=l70 sig_type=std_logic lab=source_b}
C {devices/lab_pin.sym} 1800 -380 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MNORP1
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
C {devices/lab_pin.sym} 20 70 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l73 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l74 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 20 100 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MNORP0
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l76 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l77 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l78 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNORN1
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l80 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l81 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=MNORN0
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
C {devices/lab_pin.sym} 140 270 0 0 {name=l84 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} 100 300 0 0 {name=l85 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 140 330 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 300 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 150 0 0 {name=MINV1P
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
C {devices/lab_pin.sym} 270 120 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 150 0 0 {name=l89 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} 270 180 0 0 {name=l90 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 270 150 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MINV1N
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
C {devices/lab_pin.sym} 270 270 0 0 {name=l92 sig_type=std_logic lab=therm1}
C {devices/lab_pin.sym} 230 300 0 0 {name=l93 sig_type=std_logic lab=therm1_b}
C {devices/lab_pin.sym} 270 330 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 300 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 150 0 0 {name=MINV2P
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
C {devices/lab_pin.sym} 470 120 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 150 0 0 {name=l97 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 470 180 0 0 {name=l98 sig_type=std_logic lab=therm2_b}
C {devices/lab_pin.sym} 470 150 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MINV2N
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
C {devices/lab_pin.sym} 470 270 0 0 {name=l100 sig_type=std_logic lab=therm2_b}
C {devices/lab_pin.sym} 430 300 0 0 {name=l101 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 470 330 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 300 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MINV3P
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
C {devices/lab_pin.sym} 620 120 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 150 0 0 {name=l105 sig_type=std_logic lab=therm2_b}
C {devices/lab_pin.sym} 620 180 0 0 {name=l106 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} 620 150 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MINV3N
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l108 sig_type=std_logic lab=therm2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l109 sig_type=std_logic lab=therm2_b}
C {devices/lab_pin.sym} 620 330 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MNANDP1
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
C {devices/lab_pin.sym} 820 120 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 150 0 0 {name=l113 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 820 180 0 0 {name=l114 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 820 150 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 920 150 0 0 {name=MNANDP0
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
C {devices/lab_pin.sym} 940 120 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 150 0 0 {name=l117 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 940 180 0 0 {name=l118 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 940 150 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNANDN1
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
C {devices/lab_pin.sym} 820 220 0 0 {name=l120 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 780 250 0 0 {name=l121 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 820 280 0 0 {name=l122 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 820 250 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MNANDN0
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
C {devices/lab_pin.sym} 820 320 0 0 {name=l124 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 780 350 0 0 {name=l125 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 820 380 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 350 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 150 0 0 {name=MINV4P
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
C {devices/lab_pin.sym} 1070 120 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l129 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 1070 180 0 0 {name=l130 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 1070 150 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MINV4N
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
C {devices/lab_pin.sym} 1070 270 0 0 {name=l132 sig_type=std_logic lab=therm3}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l133 sig_type=std_logic lab=therm3_b}
C {devices/lab_pin.sym} 1070 330 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1070 300 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 -740 0 0 {name=CwOUTP
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -770 0 0 {name=l136 sig_type=std_logic lab=OUT_P}
C {devices/lab_pin.sym} 800 -710 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 880 -740 0 0 {name=CwOUTN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 880 -770 0 0 {name=l138 sig_type=std_logic lab=OUT_N}
C {devices/lab_pin.sym} 880 -710 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 -300 0 0 {name=CwIBIAS
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l140 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l141 sig_type=std_logic lab=VSS}
