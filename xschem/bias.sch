v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -440 -40 0 0 0.4 0.4 {}
T {PMOS DISTRIBUTION} -200 -560 0 0 0.4 0.4 {}
T {WIRE LOADS} 420 100 0 0 0.4 0.4 {}
T {long for matching and output resistance} -200 -445 0 0 0.25 0.25 {}
T {Vsd down to 0.35 V at 100 uA. The mixer outputs are four units, 0.4 mA each.} -200 -420 0 0 0.25 0.25 {}
T {The pMOS are lvt so that pbias sits near the input diode voltage.
The nMOS pair then sees nearly equal Vds at 1.62 V, which a regular
pMOS diode (1.3 V Vsg cold) does not allow.} -200 -510 0 0 0.25 0.25 {}
T {unit copy of the input diode, L=4 against DIBL} -120 220 0 0 0.25 0.25 {}
T {wire estimate} 420 140 0 0 0.25 0.25 {}
T {10 uA each for the trim references, a tenth of
the diode, enough to hold their mirrors in strong inversion} 1100 -120 0 0 0.25 0.25 {}
C {devices/ipin.sym} -440 -660 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -340 -660 0 0 {name=p2 lab=IB_BAL}
C {devices/opin.sym} -340 -630 0 0 {name=p3 lab=IB_MIXI}
C {devices/opin.sym} -340 -600 0 0 {name=p4 lab=IB_MIXQ}
C {devices/opin.sym} -340 -570 0 0 {name=p5 lab=IB_VGAI}
C {devices/opin.sym} -340 -540 0 0 {name=p6 lab=IB_VGAQ}
C {devices/opin.sym} -340 -510 0 0 {name=p9 lab=IB_DACI}
C {devices/opin.sym} -340 -480 0 0 {name=p10 lab=IB_DACQ}
C {devices/iopin.sym} -440 -630 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -440 -600 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -280 160 0 1 {name=MNIN
L=4
W=20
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
C {sky130_fd_pr/nfet_01v8.sym} -160 160 0 0 {name=MNMIRROR
L=4
W=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -220 0 1 {name=MPDIODE
L=3
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -220 0 0 {name=MPBAL
L=3
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -220 0 0 {name=MPMIXI
L=3
W=960
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -220 0 0 {name=MPMIXQ
L=3
W=960
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -220 0 0 {name=MPVGAI
L=3
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -220 0 0 {name=MPVGAQ
L=3
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/capa.sym} 200 -40 0 0 {name=CwBAL
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 400 -40 0 0 {name=CwMIXI
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 600 -40 0 0 {name=CwMIXQ
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 800 -40 0 0 {name=CwVGAI
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1000 -40 0 0 {name=CwVGAQ
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -220 0 0 {name=MPDACI
L=3
W=24
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -220 0 0 {name=MPDACQ
L=3
W=24
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/capa.sym} 1200 -40 0 0 {name=CwDACI
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1400 -40 0 0 {name=CwDACQ
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -420 100 0 0 {name=CwIBIAS
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -460 -320 1340 -320 {lab=}
N -460 300 1400 300 {lab=}
N -460 40 -420 40 {lab=}
N -420 40 -300 40 {lab=}
N -300 40 -300 100 {lab=}
N -300 100 -300 130 {lab=}
N -420 70 -420 40 {lab=}
N -420 130 -420 300 {lab=}
N -300 190 -300 300 {lab=}
N -260 160 -220 160 {lab=}
N -220 160 -180 160 {lab=}
N -220 160 -220 100 {lab=}
N -220 100 -300 100 {lab=}
N -140 190 -140 300 {lab=}
N -140 -250 -140 -320 {lab=}
N -100 -220 -80 -220 {lab=}
N -80 -220 -80 -160 {lab=}
N -80 -160 -140 -160 {lab=}
N -140 -190 -140 -160 {lab=}
N -140 -160 -140 130 {lab=}
N 140 -250 140 -320 {lab=}
N 140 -190 140 -100 {lab=}
N 140 -100 140 0 {lab=}
N 140 -100 200 -100 {lab=}
N 200 -100 200 -70 {lab=}
N 200 -10 200 300 {lab=}
N 340 -250 340 -320 {lab=}
N 340 -190 340 -100 {lab=}
N 340 -100 340 0 {lab=}
N 340 -100 400 -100 {lab=}
N 400 -100 400 -70 {lab=}
N 400 -10 400 300 {lab=}
N 540 -250 540 -320 {lab=}
N 540 -190 540 -100 {lab=}
N 540 -100 540 0 {lab=}
N 540 -100 600 -100 {lab=}
N 600 -100 600 -70 {lab=}
N 600 -10 600 300 {lab=}
N 740 -250 740 -320 {lab=}
N 740 -190 740 -100 {lab=}
N 740 -100 740 0 {lab=}
N 740 -100 800 -100 {lab=}
N 800 -100 800 -70 {lab=}
N 800 -10 800 300 {lab=}
N 940 -250 940 -320 {lab=}
N 940 -190 940 -100 {lab=}
N 940 -100 940 0 {lab=}
N 940 -100 1000 -100 {lab=}
N 1000 -100 1000 -70 {lab=}
N 1000 -10 1000 300 {lab=}
N 1140 -250 1140 -320 {lab=}
N 1140 -190 1140 -100 {lab=}
N 1140 -100 1140 0 {lab=}
N 1140 -100 1200 -100 {lab=}
N 1200 -100 1200 -70 {lab=}
N 1200 -10 1200 300 {lab=}
C {devices/lab_pin.sym} 1140 -220 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l25 sig_type=std_logic lab=IB_DACI}
N 1340 -250 1340 -320 {lab=}
N 1340 -190 1340 -100 {lab=}
N 1340 -100 1340 0 {lab=}
N 1340 -100 1400 -100 {lab=}
N 1400 -100 1400 -70 {lab=}
N 1400 -10 1400 300 {lab=}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l28 sig_type=std_logic lab=IB_DACQ}
C {devices/lab_pin.sym} -460 -320 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -460 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -460 40 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -300 160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -220 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -140 -40 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=IB_BAL}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=IB_MIXI}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 sig_type=std_logic lab=IB_MIXQ}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 0 0 0 {name=l19 sig_type=std_logic lab=IB_VGAI}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=IB_VGAQ}
