v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -480 0 0 0.4 0.4 {}
C {ipin.sym} -520 -420 0 0 {name=p1 lab=RF_P}
C {ipin.sym} -520 -390 0 0 {name=p2 lab=RF_N}
C {ipin.sym} -520 -360 0 0 {name=p3 lab=LO_P}
C {ipin.sym} -520 -330 0 0 {name=p4 lab=LO_N}
C {opin.sym} -460 -300 0 0 {name=p5 lab=OUT_P}
C {opin.sym} -460 -270 0 0 {name=p6 lab=OUT_N}
C {ipin.sym} -520 -240 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -460 -210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -460 -180 0 0 {name=p9 lab=VSS}

T {LOADS} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rload_p
W=5.73
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUT_P}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=Rload_n
W=5.73
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 100 30 0 1 {name=l5 lab=OUT_N}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=VSS}
T {685 ohm at 0.59 mA, 0.41 V drop at tt.
Wide, so the head is a small share.} -60 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cload_p model=cap_mim_m3_1 W=17.1 L=17.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=OUT_P}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cload_n model=cap_mim_m3_1 W=17.1 L=17.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=OUT_N}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=VSS}
T {0.6 pF, with the VGA input (0.32 pF in state 3)
R_L times the whole node capacitance is 0.63 ns.} 240 50 0 0 0.2 0.2 {}

T {SWITCHING QUAD} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mswitch_1
L=0.15
W=12
nf=6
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
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=OUT_N}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=LO_P}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=tail_p}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mswitch_2
L=0.15
W=12
nf=6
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
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=OUT_P}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=LO_N}
C {lab_pin.sym} 220 330 0 1 {name=l17 lab=tail_p}
C {lab_pin.sym} 220 300 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mswitch_3
L=0.15
W=12
nf=6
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
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=OUT_P}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=LO_P}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=tail_n}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mswitch_4
L=0.15
W=12
nf=6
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
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=OUT_N}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=LO_N}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=tail_n}
C {lab_pin.sym} 620 300 0 1 {name=l26 lab=VSS}
T {W=12 for switch gm, sized with the LO drivers} -60 350 0 0 0.2 0.2 {}

T {RF PAIR} -40 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mrf_p
L=0.15
W=48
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
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=tail_p}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=rf_gate_p}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mrf_n
L=0.15
W=48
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
C {lab_pin.sym} 220 570 0 1 {name=l31 lab=tail_n}
C {lab_pin.sym} 180 600 0 0 {name=l32 lab=rf_gate_n}
C {lab_pin.sym} 220 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l34 lab=VSS}
T {x4.4 of the replica, 1.7 mA each.
Wider pulls the balun pole further down through Miller.} -60 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l35 lab=rf_gate_p}
C {lab_pin.sym} 400 630 0 1 {name=l36 lab=RF_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l37 lab=rf_gate_n}
C {lab_pin.sym} 500 630 0 1 {name=l38 lab=RF_N}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rgate_p
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l39 lab=IBIAS}
C {lab_pin.sym} 600 630 0 1 {name=l40 lab=rf_gate_p}
C {lab_pin.sym} 580 600 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=Rgate_n
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 570 0 1 {name=l42 lab=IBIAS}
C {lab_pin.sym} 700 630 0 1 {name=l43 lab=rf_gate_n}
C {lab_pin.sym} 680 600 0 0 {name=l44 lab=VSS}
T {150k with 1.9p, high-pass near 0.55 MHz} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cneut_p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l201 lab=rf_gate_p}
C {lab_pin.sym} 800 630 0 1 {name=l202 lab=tail_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cneut_n model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l203 lab=rf_gate_n}
C {lab_pin.sym} 900 630 0 1 {name=l204 lab=tail_p}
T {cross-coupled copies of Cgd cancel the RF pair's Miller load} 760 650 0 0 0.2 0.2 {}

T {BIAS AND BLEED} -40 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mref
L=0.15
W=10.8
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
C {lab_pin.sym} 20 870 0 1 {name=l45 lab=IBIAS}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 20 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l48 lab=VSS}
T {W/4.4 of the RF devices at 0.4 mA. The I/Q gain balance rests on this replica, because the switch current is the RF current less the bleed.} -60 950 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Mpull
L=0.15
W=10.8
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
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=bleed_g}
C {lab_pin.sym} 180 900 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 220 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mpdiode
L=0.25
W=40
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
C {lab_pin.sym} 420 870 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=bleed_g}
C {lab_pin.sym} 420 930 0 1 {name=l55 lab=bleed_g}
C {lab_pin.sym} 420 900 0 1 {name=l56 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=Mbleed_p
L=0.25
W=125
nf=25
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
C {lab_pin.sym} 620 870 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l58 lab=bleed_g}
C {lab_pin.sym} 620 930 0 1 {name=l59 lab=tail_p}
C {lab_pin.sym} 620 900 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mbleed_n
L=0.25
W=125
nf=25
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
C {lab_pin.sym} 820 870 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l62 lab=bleed_g}
C {lab_pin.sym} 820 930 0 1 {name=l63 lab=tail_n}
C {lab_pin.sym} 820 900 0 1 {name=l64 lab=VDD}
T {1.1 mA bleed lifts RF gm without more load drop.
L=0.25 keeps its gds off the switch node.} 540 950 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 1080 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=Cw_out_p
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 1 {name=l65 lab=OUT_P}
C {lab_pin.sym} 0 1230 0 1 {name=l66 lab=VSS}
C {capa.sym} 100 1200 0 0 {name=Cw_out_n
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 100 1170 0 1 {name=l67 lab=OUT_N}
C {lab_pin.sym} 100 1230 0 1 {name=l68 lab=VSS}
C {capa.sym} 200 1200 0 0 {name=Cw_lo_p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 1170 0 1 {name=l69 lab=LO_P}
C {lab_pin.sym} 200 1230 0 1 {name=l70 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=Cw_lo_n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 1170 0 1 {name=l71 lab=LO_N}
C {lab_pin.sym} 300 1230 0 1 {name=l72 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=Cw_rf_p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1170 0 1 {name=l73 lab=RF_P}
C {lab_pin.sym} 400 1230 0 1 {name=l74 lab=VSS}
C {capa.sym} 500 1200 0 0 {name=Cw_rf_n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 1170 0 1 {name=l75 lab=RF_N}
C {lab_pin.sym} 500 1230 0 1 {name=l76 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cw_ibias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 1170 0 1 {name=l77 lab=IBIAS}
C {lab_pin.sym} 600 1230 0 1 {name=l78 lab=VSS}
T {wire estimate} -20 1250 0 0 0.2 0.2 {}
C {capa.sym} 700 1200 0 0 {name=Cw_tail_p
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 1170 0 1 {name=l79 lab=tail_p}
C {lab_pin.sym} 700 1230 0 1 {name=l80 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=Cw_tail_n
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1170 0 1 {name=l81 lab=tail_n}
C {lab_pin.sym} 800 1230 0 1 {name=l82 lab=VSS}
