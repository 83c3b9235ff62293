v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1120 -660 0 0 0.4 0.4 {}
T {REFERENCE AND SINK} -1100 -100 0 0 0.4 0.4 {}
T {one 3 um finger of the
sink and CS devices} -860 240 0 0 0.2 0.2 {}
T {20k and 0.85p keep the reference
noise off the sink} -680 130 0 0 0.2 0.2 {}
T {x30 mirror, sits at 0.35 V
of Vds, about 2.3 mA} 240 130 0 0 0.2 0.2 {}
T {COMMON SOURCE} 420 -180 0 0 0.4 0.4 {}
T {x26 mirror, extra gm makes
up for its own gds} 680 50 0 0 0.2 0.2 {}
T {150k with 1.9p puts the
high-pass near 0.55 MHz} 420 60 0 0 0.2 0.2 {}
T {COMMON GATE AND LOADS} 120 -520 0 0 0.4 0.4 {}
T {gm + gmb near 20 mS
for the 50 ohm match} 240 -140 0 0 0.2 0.2 {}
T {150 ohm holds the RF pole above 4.5 GHz} 260 -385 0 0 0.2 0.2 {}
T {COMMON-GATE BIAS} -500 -460 0 0 0.4 0.4 {}
T {minimum L, L=0.35 pMOS
needs 1.15 V of Vsg} -400 -385 0 0 0.2 0.2 {}
T {one finger of the CG device
at the same density} -220 -50 0 0 0.2 0.2 {}
T {5.5k sets RF_IN near 0.4 V,
room for the sink} -220 100 0 0 0.2 0.2 {}
T {2.9p grounds the
CG gate at the IF} -20 -40 0 0 0.2 0.2 {}
T {WIRE LOADS} 740 -360 0 0 0.4 0.4 {}
T {wire estimate} 740 -320 0 0 0.2 0.2 {}
T {Cw_rf_in: 30 fF of wire and 17 fF
of Ccouple's bottom plate, metal3 over substrate,
which the kit's MIM model leaves out} 740 -290 0 0 0.2 0.2 {}
C {ipin.sym} -1080 -600 0 0 {name=p1 lab=RF_IN}
C {opin.sym} -980 -600 0 0 {name=p2 lab=BAL_P}
C {opin.sym} -980 -570 0 0 {name=p3 lab=BAL_N}
C {ipin.sym} -1080 -570 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -980 -540 0 0 {name=p5 lab=VDD}
C {iopin.sym} -980 -510 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 180 0 0 {name=Mref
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
C {sky130_fd_pr/res_high_po.sym} -700 100 0 0 {name=Rfilter
W=0.35
L=19
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 240 0 0 {name=Cfilter model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=Msink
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
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mcs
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
C {sky130_fd_pr/res_high_po.sym} 560 -60 0 0 {name=Rcs
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -30 2 0 {name=Ccouple model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=Mcg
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
C {sky130_fd_pr/res_high_po.sym} 220 -300 0 0 {name=Rload_p
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 -300 0 0 {name=Rload_n
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -440 180 0 0 {name=Mpull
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
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 1 {name=Mpdiode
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
C {sky130_fd_pr/pfet_01v8.sym} -260 -300 0 0 {name=Mpmirror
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
C {sky130_fd_pr/nfet_01v8.sym} -260 -100 0 0 {name=Mcg_replica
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
C {sky130_fd_pr/res_high_po.sym} -240 60 0 0 {name=Rlevel
W=1
L=15.75
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -120 0 0 {name=Cgate model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {capa.sym} 340 -190 0 0 {name=Cw_bal_p
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 780 -190 0 0 {name=Cw_bal_n
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 300 0 0 0 {name=Cw_rf_in
m=1
value=47f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -1060 130 0 0 {name=Cw_ibias
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -1120 -400 660 -400 {lab=}
N -1120 360 660 360 {lab=}
N -1120 40 -1060 40 {lab=}
N -1060 40 -880 40 {lab=}
N -880 40 -700 40 {lab=}
N -1060 100 -1060 40 {lab=}
N -1060 160 -1060 360 {lab=}
N -880 40 -880 110 {lab=}
N -880 110 -880 150 {lab=}
N -920 180 -940 180 {lab=}
N -940 180 -940 110 {lab=}
N -940 110 -880 110 {lab=}
N -880 210 -880 360 {lab=}
N -700 40 -700 70 {lab=}
N -700 130 -700 180 {lab=}
N -700 180 -600 180 {lab=}
N -600 180 -460 180 {lab=}
N -600 210 -600 180 {lab=}
N -600 270 -600 360 {lab=}
N -420 -330 -420 -400 {lab=}
N -240 -330 -240 -400 {lab=}
N -380 -300 -340 -300 {lab=}
N -340 -300 -280 -300 {lab=}
N -340 -300 -340 -240 {lab=}
N -340 -240 -420 -240 {lab=}
N -420 210 -420 360 {lab=}
N -420 -270 -420 -240 {lab=}
N -420 -240 -420 150 {lab=}
N -240 -270 -240 -180 {lab=}
N -240 -180 -240 -160 {lab=}
N -240 -160 -240 -130 {lab=}
N -280 -100 -340 -100 {lab=}
N -340 -100 -340 -160 {lab=}
N -340 -160 -240 -160 {lab=}
N -240 -70 -240 30 {lab=}
N -240 90 -240 360 {lab=}
N -240 -180 -40 -180 {lab=}
N -40 -180 180 -180 {lab=}
N -40 -180 -40 -150 {lab=}
N -40 -90 -40 360 {lab=}
N 220 -330 220 -400 {lab=}
N 660 -330 660 -400 {lab=}
N 220 -270 220 -240 {lab=}
N 220 -240 220 -210 {lab=}
N 220 -150 220 -60 {lab=}
N 220 -60 220 50 {lab=}
N 220 -60 140 -60 {lab=}
N 220 110 220 360 {lab=}
N 220 -60 300 -60 {lab=}
N 300 -60 440 -60 {lab=}
N 660 -270 660 -240 {lab=}
N 660 -240 660 -30 {lab=}
N 660 30 660 360 {lab=}
N 440 0 560 0 {lab=}
N 560 0 620 0 {lab=}
N 560 -30 560 0 {lab=}
N 560 -90 560 -120 {lab=}
N 220 -240 340 -240 {lab=}
N 340 -240 340 -220 {lab=}
N 340 -240 420 -240 {lab=}
N 660 -240 780 -240 {lab=}
N 780 -240 780 -220 {lab=}
N 780 -240 860 -240 {lab=}
N 300 -30 300 -60 {lab=}
C {lab_pin.sym} -1120 -400 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1120 360 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -1120 40 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -880 180 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -720 100 0 0 {name=l5 lab=VSS}
C {lab_wire.sym} -540 180 0 0 {name=l6 lab=sink_g}
C {lab_pin.sym} -420 -300 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -240 -300 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -420 180 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} -420 -40 0 0 {name=l10 lab=pmos_g}
C {lab_pin.sym} -240 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -260 60 0 0 {name=l12 lab=VSS}
C {lab_wire.sym} -240 0 0 0 {name=l13 lab=cg_level}
C {lab_wire.sym} 60 -180 0 0 {name=l14 lab=cg_g}
C {lab_pin.sym} 200 -300 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 640 -300 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 220 -180 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 140 -60 0 0 {name=l19 lab=RF_IN}
C {lab_pin.sym} 180 80 0 0 {name=l20 lab=sink_g}
C {lab_pin.sym} 660 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 540 -60 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 560 -120 0 1 {name=l23 lab=sink_g}
C {lab_wire.sym} 500 0 0 0 {name=l24 lab=cs_g}
C {lab_pin.sym} 420 -240 0 1 {name=l25 lab=BAL_P}
C {lab_pin.sym} 340 -160 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 860 -240 0 1 {name=l27 lab=BAL_N}
C {lab_pin.sym} 780 -160 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 300 30 0 0 {name=l29 lab=VSS}
