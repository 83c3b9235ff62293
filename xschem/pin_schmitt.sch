v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SCHMITT TRIGGER} 100 -480 0 0 0.4 0.4 {}
T {OUTPUT BUFFER} 500 -480 0 0 0.4 0.4 {}
T {pMOS twice the nMOS.
Minimum stacks keep
IN near 4 fF of gate.} -60 130 0 0 0.25 0.25 {}
T {MPFB sets the falling
threshold, 0.34 VDD at tt} 240 -360 0 0 0.25 0.25 {}
T {MNFB sets the rising
threshold, 0.68 VDD at tt} 330 170 0 0 0.25 0.25 {}
T {Each feedback device is 1.2 times its input pair.
Wider feedback widens the hysteresis. This ratio
keeps it above 30% of VDD at every corner, with
both thresholds within 0.27 to 0.73 VDD.} 80 320 0 0 0.25 0.25 {}
T {fan-out of about 3 a stage} 620 320 0 0 0.25 0.25 {}
T {MPOUT, MNOUT: under 0.4 ns 10-90%
into 215 fF at ss_cold} 860 320 0 0 0.25 0.25 {}
T {wire estimate,
pad route} -30 80 0 0 0.25 0.25 {}
T {wire estimate,
route into the logic} 1000 80 0 0 0.25 0.25 {}
C {devices/ipin.sym} -160 -560 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -60 -560 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -160 -530 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 -500 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -280 0 0 {name=MPTOP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=MPIN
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MNIN
L=0.15
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 180 180 0 0 {name=MNBOT
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 380 -190 0 0 {name=MPFB
L=0.15
W=1.2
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
C {sky130_fd_pr/nfet_01v8.sym} 380 90 0 0 {name=MNFB
L=0.15
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=MPINV1
L=0.15
W=1.2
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
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MNINV1
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -120 0 0 {name=MPINV2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=MNINV2
L=0.15
W=1.5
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MPOUT
L=0.15
W=12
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
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MNOUT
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
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 40 20 0 0 {name=CwIN
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1100 20 0 0 {name=CwOUT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -40 -380 1140 -380 {lab=}
N -40 280 1140 280 {lab=}
N -40 -50 120 -50 {lab=}
N 120 -280 120 180 {lab=}
N 120 -280 160 -280 {lab=}
N 120 -160 160 -160 {lab=}
N 120 60 160 60 {lab=}
N 120 180 160 180 {lab=}
N 200 -310 200 -380 {lab=}
N 200 -250 200 -190 {lab=}
N 200 -130 200 30 {lab=}
N 200 90 200 150 {lab=}
N 200 210 200 280 {lab=}
N 200 -220 400 -220 {lab=}
N 200 120 400 120 {lab=}
N 200 -50 320 -50 {lab=}
N 320 -50 480 -50 {lab=}
N 320 -190 360 -190 {lab=}
N 320 90 360 90 {lab=}
N 320 -190 320 -50 {lab=}
N 320 -50 320 90 {lab=}
N 480 -120 480 20 {lab=}
N 520 -150 520 -380 {lab=}
N 520 50 520 280 {lab=}
N 520 -90 520 -10 {lab=}
N 520 -50 680 -50 {lab=}
N 680 -120 680 20 {lab=}
N 720 -150 720 -380 {lab=}
N 720 50 720 280 {lab=}
N 720 -90 720 -10 {lab=}
N 720 -50 880 -50 {lab=}
N 880 -120 880 20 {lab=}
N 920 -150 920 -380 {lab=}
N 920 50 920 280 {lab=}
N 920 -90 920 -10 {lab=}
N 920 -50 1080 -50 {lab=}
N 1080 -50 1140 -50 {lab=}
N 40 -50 40 -10 {lab=}
N 1100 -50 1100 -10 {lab=}
C {devices/lab_pin.sym} -40 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 280 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -50 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 90 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 60 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 260 -50 0 0 {name=l100 sig_type=std_logic lab=trig_b}
C {devices/lab_wire.sym} 280 -220 0 0 {name=l101 sig_type=std_logic lab=p_mid}
C {devices/lab_wire.sym} 280 120 0 0 {name=l102 sig_type=std_logic lab=n_mid}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 20 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 -50 0 0 {name=l110 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 20 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 -50 0 0 {name=l111 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 20 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 40 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
