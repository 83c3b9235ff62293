v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -420 0 0 0.4 0.4 {}
C {ipin.sym} -520 -360 0 0 {name=p1 lab=RF_IN}
C {opin.sym} -460 -330 0 0 {name=p2 lab=BAL_P}
C {opin.sym} -460 -300 0 0 {name=p3 lab=BAL_N}
C {ipin.sym} -520 -270 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -460 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -460 -210 0 0 {name=p6 lab=VSS}

T {REFERENCE AND SINK} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref
L=0.15
W=3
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {one 3 um finger of the sink and CS devices} -60 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=Rfilter
W=0.35
L=19
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=sink_g}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cfilter model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l8 lab=sink_g}
C {lab_pin.sym} 300 30 0 1 {name=l9 lab=VSS}
T {20k and 0.85p keep the reference noise off the sink} 160 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Msink
L=0.15
W=90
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
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=RF_IN}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=sink_g}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l13 lab=VSS}
T {x30 mirror, sits at 0.35 V of Vds, about 2.3 mA} 440 50 0 0 0.2 0.2 {}

T {COMMON SOURCE} 660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mcs
L=0.15
W=78
nf=26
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
C {lab_pin.sym} 720 -30 0 1 {name=l14 lab=BAL_N}
C {lab_pin.sym} 680 0 0 0 {name=l15 lab=cs_g}
C {lab_pin.sym} 720 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l17 lab=VSS}
T {x26 mirror, extra gm makes up for its own gds} 640 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=Rcs
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l18 lab=sink_g}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=cs_g}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Ccouple model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 lab=cs_g}
C {lab_pin.sym} 1000 30 0 1 {name=l22 lab=RF_IN}
T {150k with 1.9p puts the high-pass near 0.55 MHz} 860 50 0 0 0.2 0.2 {}

T {COMMON GATE AND LOADS} -40 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mcg
L=0.15
W=75
nf=25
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
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=BAL_P}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=cg_g}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=RF_IN}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VSS}
T {gm + gmb near 20 mS for the 50 ohm match} -60 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=Rload_p
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 200 330 0 1 {name=l28 lab=BAL_P}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=Rload_n
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 300 330 0 1 {name=l31 lab=BAL_N}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=VSS}
T {150 ohm holds the RF pole above 4.5 GHz} 160 350 0 0 0.2 0.2 {}

T {COMMON-GATE BIAS} 460 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=Mpull
L=0.15
W=3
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
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=pmos_g}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=sink_g}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mpdiode
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=pmos_g}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=pmos_g}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=VDD}
T {minimum L, L=0.35 pMOS needs 1.15 V of Vsg} 640 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mpmirror
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=pmos_g}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=cg_g}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mcg_replica
L=0.15
W=3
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
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=cg_g}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=cg_g}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=cg_level}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {one finger of the CG device at the same density} -60 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=Rlevel
W=1
L=15.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l49 lab=cg_level}
C {lab_pin.sym} 200 630 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=VSS}
T {5.5k sets RF_IN near 0.4 V, room for the sink} 160 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cgate model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l52 lab=cg_g}
C {lab_pin.sym} 400 630 0 1 {name=l53 lab=VSS}
T {2.9p grounds the CG gate at the IF} 360 650 0 0 0.2 0.2 {}

T {WIRE LOADS} 560 480 0 0 0.4 0.4 {}
C {capa.sym} 600 600 0 0 {name=Cw_bal_p
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 1 {name=l54 lab=BAL_P}
C {lab_pin.sym} 600 630 0 1 {name=l55 lab=VSS}
C {capa.sym} 700 600 0 0 {name=Cw_bal_n
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 570 0 1 {name=l56 lab=BAL_N}
C {lab_pin.sym} 700 630 0 1 {name=l57 lab=VSS}
C {capa.sym} 800 600 0 0 {name=Cw_rf_in
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 1 {name=l58 lab=RF_IN}
C {lab_pin.sym} 800 630 0 1 {name=l59 lab=VSS}
C {capa.sym} 900 600 0 0 {name=Cw_ibias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 1 {name=l60 lab=IBIAS}
C {lab_pin.sym} 900 630 0 1 {name=l61 lab=VSS}
T {wire estimate} 580 650 0 0 0.2 0.2 {}
