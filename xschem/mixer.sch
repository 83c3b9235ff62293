v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1240 -760 0 0 0.4 0.4 {}
T {LOADS} -540 -520 0 0 0.4 0.4 {}
T {685 ohm at 0.59 mA, 0.41 V drop at tt.
Wide, so the head is a small share.} -400 -340 0 0 0.2 0.2 {}
T {0.6 pF, with the VGA input (0.32 pF in state 3)
R_L times the whole node capacitance is 0.63 ns.} -140 -200 0 0 0.2 0.2 {}
T {SWITCHING QUAD} -140 -100 0 0 0.4 0.4 {}
T {W=12 for switch gm, sized
with the LO drivers} -120 -60 0 0 0.2 0.2 {}
T {RF PAIR} -560 240 0 0 0.4 0.4 {}
T {x4.4 of the replica, 1.7 mA each.
Wider pulls the balun pole further down through Miller.} -700 380 0 0 0.2 0.2 {}
T {150k with 1.9p, high-pass near 0.55 MHz} -110 400 0 0 0.2 0.2 {}
T {cross-coupled copies of Cgd cancel
the RF pair's Miller load} -100 220 0 0 0.2 0.2 {}
T {BIAS AND BLEED} -1220 -520 0 0 0.4 0.4 {}
T {W/4.4 of the RF devices at 0.4 mA.
The I/Q gain balance rests on this
replica, because the switch current
is the RF current less the bleed.} -900 220 0 0 0.2 0.2 {}
T {1.1 mA bleed lifts RF gm
without more load drop.
L=0.25 keeps its gds off
the switch node.} -740 -220 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 520 0 0 0.4 0.4 {}
T {wire estimate} -40 560 0 0 0.2 0.2 {}
T {Cw_rf: 10 fF of wire and 17 fF of the coupling
capacitor's bottom plate, metal3 over substrate
(12.4 aF/um2, 41 aF/um on 31.3 um square), which
the kit's MIM model leaves out. Cneut's is 1 fF, left out.} -40 590 0 0 0.2 0.2 {}
C {ipin.sym} -1200 -700 0 0 {name=p1 lab=RF_P}
C {ipin.sym} -1200 -670 0 0 {name=p2 lab=RF_N}
C {ipin.sym} -1200 -640 0 0 {name=p3 lab=LO_P}
C {ipin.sym} -1200 -610 0 0 {name=p4 lab=LO_N}
C {opin.sym} -1100 -700 0 0 {name=p5 lab=OUT_P}
C {opin.sym} -1100 -670 0 0 {name=p6 lab=OUT_N}
C {ipin.sym} -1200 -580 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -1100 -640 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1100 -610 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=Rload_p
W=5.73
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 1 {name=Rload_n
W=5.73
L=10.8
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -210 0 0 {name=Cload_p model=cap_mim_m3_1 W=17.1 L=17.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -210 0 1 {name=Cload_n model=cap_mim_m3_1 W=17.1 L=17.1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mswitch_1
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
C {sky130_fd_pr/nfet_01v8.sym} -520 0 0 0 {name=Mswitch_2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=Mswitch_3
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=Mswitch_4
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
C {sky130_fd_pr/nfet_01v8.sym} -320 300 0 1 {name=Mrf_p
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
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=Mrf_n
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 360 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 360 0 1 {name=Ccouple_n model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -100 360 2 1 {name=Rgate_p
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 360 2 0 {name=Rgate_n
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 240 2 0 {name=Cneut_p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 2 1 {name=Cneut_n model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 160 0 1 {name=Mref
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
C {sky130_fd_pr/nfet_01v8.sym} -940 160 0 0 {name=Mpull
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
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 1 {name=Mpdiode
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
C {sky130_fd_pr/pfet_01v8.sym} -780 -300 0 0 {name=Mbleed_p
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -300 0 1 {name=Mbleed_n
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
C {capa.sym} -280 -210 0 0 {name=Cw_out_p
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 280 -210 0 1 {name=Cw_out_n
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -300 60 0 0 {name=Cw_lo_p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -620 60 0 0 {name=Cw_lo_n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -180 450 0 0 {name=Cw_rf_p
m=1
value=27f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 180 450 0 1 {name=Cw_rf_n
m=1
value=27f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -1200 100 0 0 {name=Cw_ibias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -420 180 0 0 {name=Cw_tail_p
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 420 180 0 1 {name=Cw_tail_n
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
N -1240 -440 760 -440 {lab=}
N -1240 620 340 620 {lab=}
N -500 -330 -500 -440 {lab=}
N 500 -330 500 -440 {lab=}
N -500 -270 -500 -240 {lab=}
N -500 -240 -500 -120 {lab=}
N -500 -120 -500 -30 {lab=}
N 500 -270 500 -240 {lab=}
N 500 -240 500 -120 {lab=}
N 500 -120 500 -30 {lab=}
N -500 -240 -420 -240 {lab=}
N -420 -240 -280 -240 {lab=}
N -280 -240 -200 -240 {lab=}
N 500 -240 420 -240 {lab=}
N 420 -240 280 -240 {lab=}
N 280 -240 200 -240 {lab=}
N 180 -30 180 -120 {lab=}
N 180 -120 -500 -120 {lab=}
N -180 -30 -180 -160 {lab=}
N -180 -160 500 -160 {lab=}
N -220 0 -300 0 {lab=}
N -300 0 -340 0 {lab=}
N 220 0 340 0 {lab=}
N -540 0 -620 0 {lab=}
N -620 0 -660 0 {lab=}
N 540 0 660 0 {lab=}
N -500 30 -500 120 {lab=}
N -500 120 -420 120 {lab=}
N -420 120 -340 120 {lab=}
N -340 120 -180 120 {lab=}
N -180 120 -180 30 {lab=}
N 500 30 500 120 {lab=}
N 500 120 420 120 {lab=}
N 420 120 340 120 {lab=}
N 340 120 180 120 {lab=}
N 180 120 180 30 {lab=}
N -500 120 -760 120 {lab=}
N 500 120 760 120 {lab=}
N -340 120 -340 140 {lab=}
N -340 140 -340 180 {lab=}
N -340 180 -340 270 {lab=}
N 340 120 340 140 {lab=}
N 340 140 340 180 {lab=}
N 340 180 340 270 {lab=}
N -340 330 -340 620 {lab=}
N 340 330 340 620 {lab=}
N -300 300 -260 300 {lab=}
N -260 300 -200 300 {lab=}
N -200 300 -100 300 {lab=}
N 300 300 260 300 {lab=}
N 260 300 200 300 {lab=}
N 200 300 100 300 {lab=}
N -260 330 -260 300 {lab=}
N 260 330 260 300 {lab=}
N -260 390 -260 420 {lab=}
N -260 420 -180 420 {lab=}
N 260 390 260 420 {lab=}
N 260 420 180 420 {lab=}
N -100 330 -100 300 {lab=}
N 100 330 100 300 {lab=}
N -100 390 -100 440 {lab=}
N -100 440 0 440 {lab=}
N 100 390 100 440 {lab=}
N 100 440 0 440 {lab=}
N 0 440 0 480 {lab=}
N -200 270 -200 300 {lab=}
N 200 270 200 300 {lab=}
N -200 210 -200 140 {lab=}
N -200 140 340 140 {lab=}
N 200 210 200 180 {lab=}
N 200 180 -340 180 {lab=}
N -760 -330 -760 -440 {lab=}
N 760 -330 760 -440 {lab=}
N -760 -270 -760 120 {lab=}
N 760 -270 760 120 {lab=}
N -920 -330 -920 -440 {lab=}
N -880 -300 -860 -300 {lab=}
N -860 -300 -800 -300 {lab=}
N -860 -300 -860 -240 {lab=}
N -860 -240 -920 -240 {lab=}
N -920 -270 -920 -240 {lab=}
N -920 -240 -920 130 {lab=}
N -920 190 -920 620 {lab=}
N -1020 160 -1000 160 {lab=}
N -1000 160 -960 160 {lab=}
N -1000 160 -1000 100 {lab=}
N -1000 100 -1060 100 {lab=}
N -1240 40 -1200 40 {lab=}
N -1200 40 -1060 40 {lab=}
N -1060 40 -1060 100 {lab=}
N -1060 100 -1060 130 {lab=}
N -1060 190 -1060 620 {lab=}
N -300 30 -300 0 {lab=}
N -620 30 -620 0 {lab=}
N -180 480 -180 620 {lab=}
N 180 480 180 620 {lab=}
N -1200 70 -1200 40 {lab=}
N -1200 130 -1200 620 {lab=}
N -420 150 -420 120 {lab=}
N 420 150 420 120 {lab=}
C {lab_pin.sym} -1240 -440 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1240 620 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -520 -300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -200 -240 0 1 {name=l5 lab=OUT_P}
C {lab_pin.sym} 200 -240 0 0 {name=l6 lab=OUT_N}
C {lab_pin.sym} -420 -180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -180 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -500 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} -340 0 0 0 {name=l13 lab=LO_P}
C {lab_pin.sym} 340 0 0 1 {name=l14 lab=LO_P}
C {lab_pin.sym} -660 0 0 0 {name=l15 lab=LO_N}
C {lab_pin.sym} 660 0 0 1 {name=l16 lab=LO_N}
C {lab_pin.sym} -340 300 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -260 420 0 0 {name=l19 lab=RF_P}
C {lab_pin.sym} 260 420 0 1 {name=l20 lab=RF_N}
C {lab_pin.sym} -120 360 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 0 480 0 1 {name=l23 lab=IBIAS}
C {lab_pin.sym} -760 -300 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 760 -300 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 800 -300 0 1 {name=l26 lab=bleed_g}
C {lab_pin.sym} -920 -300 0 0 {name=l27 lab=VDD}
C {lab_wire.sym} -920 -60 0 0 {name=l28 lab=bleed_g}
C {lab_pin.sym} -920 160 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -1240 40 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} -1060 160 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -280 -180 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 280 -180 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -300 90 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -620 90 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -420 210 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 420 210 0 1 {name=l37 lab=VSS}
C {lab_wire.sym} -260 120 0 0 {name=l38 lab=tail_p}
C {lab_wire.sym} 260 120 0 1 {name=l39 lab=tail_n}
C {lab_wire.sym} -160 300 0 0 {name=l40 lab=rf_gate_p}
C {lab_wire.sym} 160 300 0 1 {name=l41 lab=rf_gate_n}
