v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -40 -100 0 0 0.4 0.4 {}
T {PMOS DISTRIBUTION} 160 -330 0 0 0.4 0.4 {}
T {WIRE LOADS} 440 -20 0 0 0.4 0.4 {}
T {long for matching and output resistance} 240 -290 0 0 0.25 0.25 {}
T {Vsd down to 0.35 V at 100 uA. The mixer outputs are four units, 0.4 mA each.} 240 -270 0 0 0.25 0.25 {}
T {The pMOS are lvt so that pbias sits near the input diode voltage. The nMOS pair then sees nearly equal Vds at 1.62 V, which a regular pMOS diode (1.3 V Vsg cold) does not allow.} 160 -420 0 0 0.25 0.25 {}
T {unit copy of the input diode, L=4 against DIBL} 240 40 0 0 0.25 0.25 {}
T {wire estimate} 440 160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -200 -500 0 0 {name=p2 lab=IB_BAL}
C {devices/opin.sym} -200 -470 0 0 {name=p3 lab=IB_MIXI}
C {devices/opin.sym} -200 -440 0 0 {name=p4 lab=IB_MIXQ}
C {devices/opin.sym} -200 -410 0 0 {name=p5 lab=IB_VGAI}
C {devices/opin.sym} -200 -380 0 0 {name=p6 lab=IB_VGAQ}
C {devices/iopin.sym} -300 -470 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -440 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIN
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNMIRROR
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MPDIODE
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
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPBAL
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
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l15 sig_type=std_logic lab=IB_BAL}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -200 0 0 {name=MPMIXI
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
C {devices/lab_pin.sym} 570 -230 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 -170 0 0 {name=l19 sig_type=std_logic lab=IB_MIXI}
C {devices/lab_pin.sym} 570 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MPMIXQ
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
C {devices/lab_pin.sym} 720 -230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l23 sig_type=std_logic lab=IB_MIXQ}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -200 0 0 {name=MPVGAI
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
C {devices/lab_pin.sym} 870 -230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 870 -170 0 0 {name=l27 sig_type=std_logic lab=IB_VGAI}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MPVGAQ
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
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l31 sig_type=std_logic lab=IB_VGAQ}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 440 100 0 0 {name=CwBAL
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 70 0 0 {name=l33 sig_type=std_logic lab=IB_BAL}
C {devices/lab_pin.sym} 440 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 100 0 0 {name=CwMIXI
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 70 0 0 {name=l35 sig_type=std_logic lab=IB_MIXI}
C {devices/lab_pin.sym} 560 130 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 680 100 0 0 {name=CwMIXQ
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 70 0 0 {name=l37 sig_type=std_logic lab=IB_MIXQ}
C {devices/lab_pin.sym} 680 130 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 100 0 0 {name=CwVGAI
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 70 0 0 {name=l39 sig_type=std_logic lab=IB_VGAI}
C {devices/lab_pin.sym} 800 130 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 920 100 0 0 {name=CwVGAQ
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 70 0 0 {name=l41 sig_type=std_logic lab=IB_VGAQ}
C {devices/lab_pin.sym} 920 130 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -100 0 0 0 {name=CwIBIAS
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l43 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -100 30 0 0 {name=l44 sig_type=std_logic lab=VSS}
