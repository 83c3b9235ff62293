v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POLYPHASE STAGE 1} -700 -60 0 0 0.4 0.4 {}
T {150 ohm as two 300 ohm strips for matching} -20 -230 0 0 0.25 0.25 {}
T {0.53 pF as two units, 2.0 GHz} 380 -200 0 0 0.25 0.25 {}
T {Q inputs tied to VSS, which also gives the Q half its DC path} 1080 -200 0 0 0.25 0.25 {}
T {POLYPHASE STAGE 2} -700 200 0 0 0.4 0.4 {}
T {300 ohm as 2 x 2 strips, 0.18 pF as two units, 2.95 GHz} -700 250 0 0 0.25 0.25 {}
T {TEST INVERTER} -560 520 0 0 0.4 0.4 {}
T {CHAIN I+} -60 520 0 0 0.4 0.4 {}
T {0.5 pF coupling} -40 600 0 0 0.25 0.25 {}
T {20 kohm self-bias} 260 600 0 0 0.25 0.25 {}
T {hold pair, nMOS is the dummy} 80 630 0 0 0.25 0.25 {}
T {lvt so both devices conduct at ss_cold, area for Vth matching} 300 630 0 0 0.25 0.25 {}
T {lvt, trip point tracks the first stage} 560 600 0 0 0.25 0.25 {}
T {tapered for sharp edges on two W=12 switch gates} 800 660 0 0 0.25 0.25 {}
T {Few wide fingers, each gate contacted at both ends, keep the extracted chains small enough to simulate.} 300 570 0 0 0.25 0.25 {}
T {CHAIN I-} 1440 520 0 0 0.4 0.4 {}
T {hold pair, pMOS is the dummy} 1580 630 0 0 0.25 0.25 {}
T {CHAIN Q+} -60 1240 0 0 0.4 0.4 {}
T {hold pair, nMOS is the dummy} 80 1350 0 0 0.25 0.25 {}
T {CHAIN Q-} 1440 1240 0 0 0.4 0.4 {}
T {hold pair, pMOS is the dummy} 1580 1350 0 0 0.25 0.25 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=LO_P}
C {ipin.sym} -700 -570 0 0 {name=p2 lab=LO_N}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=TEST}
C {opin.sym} -600 -600 0 0 {name=p4 lab=LOI_P}
C {opin.sym} -600 -570 0 0 {name=p5 lab=LOI_N}
C {opin.sym} -600 -540 0 0 {name=p6 lab=LOQ_P}
C {opin.sym} -600 -510 0 0 {name=p7 lab=LOQ_N}
C {iopin.sym} -700 -510 0 0 {name=p8 lab=VDD}
C {iopin.sym} -700 -480 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -40 0 0 {name=R1A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 -40 0 0 {name=R1B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -40 2 1 {name=C1A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -40 2 1 {name=C1B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 -40 0 0 {name=R2A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 -40 0 0 {name=R2B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -40 2 1 {name=C2A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -40 2 1 {name=C2B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -40 0 0 {name=R3A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1360 -40 0 0 {name=R3B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -40 2 1 {name=C3A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -40 2 1 {name=C3B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 2720 -40 0 0 {name=R4A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2920 -40 0 0 {name=R4B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -40 2 1 {name=C4A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -40 2 1 {name=C4B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 120 0 0 {name=R5A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 120 0 0 {name=R5B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 280 0 0 {name=R5C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 280 0 0 {name=R5D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 2 1 {name=C5A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 100 2 1 {name=C5B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 120 0 0 {name=R6A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 120 0 0 {name=R6B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 280 0 0 {name=R6C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 280 0 0 {name=R6D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 100 2 1 {name=C6A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 100 2 1 {name=C6B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 120 0 0 {name=R7A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 120 0 0 {name=R7B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 280 0 0 {name=R7C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 280 0 0 {name=R7D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 100 2 1 {name=C7A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 100 2 1 {name=C7B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 2340 120 0 0 {name=R8A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 120 0 0 {name=R8B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2340 280 0 0 {name=R8C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 280 0 0 {name=R8D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 100 2 1 {name=C8A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 100 2 1 {name=C8B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 1020 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 780 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 870 0 0 {name=CC_IP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 900 0 1 {name=RB_IP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 1020 0 0 {name=MHN_IP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 780 0 0 {name=MHP_IP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1020 0 0 {name=MN1_IP W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 780 0 0 {name=MP1_IP W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1020 0 0 {name=MN2_IP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 780 0 0 {name=MP2_IP W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=MN3_IP W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MP3_IP W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1020 0 0 {name=MN4_IP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 780 0 0 {name=MP4_IP W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 870 0 0 {name=CC_IN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 900 0 1 {name=RB_IN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1020 0 0 {name=MHN_IN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 780 0 0 {name=MHP_IN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1020 0 0 {name=MN1_IN W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 780 0 0 {name=MP1_IN W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1020 0 0 {name=MN2_IN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 780 0 0 {name=MP2_IN W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1020 0 0 {name=MN3_IN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 780 0 0 {name=MP3_IN W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1020 0 0 {name=MN4_IN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 780 0 0 {name=MP4_IN W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1590 0 0 {name=CC_QP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 1620 0 1 {name=RB_QP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 1740 0 0 {name=MHN_QP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 1500 0 0 {name=MHP_QP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1740 0 0 {name=MN1_QP W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1500 0 0 {name=MP1_QP W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1740 0 0 {name=MN2_QP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1500 0 0 {name=MP2_QP W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1740 0 0 {name=MN3_QP W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MP3_QP W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1740 0 0 {name=MN4_QP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1500 0 0 {name=MP4_QP W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1590 0 0 {name=CC_QN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 1620 0 1 {name=RB_QN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1740 0 0 {name=MHN_QN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1500 0 0 {name=MHP_QN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 1740 0 0 {name=MN1_QN W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 1500 0 0 {name=MP1_QN W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1740 0 0 {name=MN2_QN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 1500 0 0 {name=MP2_QN W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1740 0 0 {name=MN3_QN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MP3_QN W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1740 0 0 {name=MN4_QN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 1500 0 0 {name=MP4_QN W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -140 0 -70 {lab=}
N 0 -10 0 40 {lab=}
N 180 -140 180 -70 {lab=}
N 180 -10 180 40 {lab=}
N 380 -70 380 -100 {lab=}
N 380 -10 380 40 {lab=}
N 580 -70 580 -100 {lab=}
N 580 -10 580 40 {lab=}
N 380 -100 580 -100 {lab=}
N 580 -100 640 -100 {lab=}
N 0 40 0 90 {lab=}
N 0 150 0 200 {lab=}
N 180 40 180 90 {lab=}
N 180 150 180 200 {lab=}
N 0 200 0 250 {lab=}
N 0 310 0 340 {lab=}
N 180 200 180 250 {lab=}
N 180 310 180 340 {lab=}
N 0 200 180 200 {lab=}
N 380 70 380 40 {lab=}
N 380 130 380 340 {lab=}
N 580 70 580 40 {lab=}
N 580 130 580 340 {lab=}
N 380 340 580 340 {lab=}
N 580 340 780 340 {lab=}
N 0 40 180 40 {lab=}
N 180 40 380 40 {lab=}
N 380 40 580 40 {lab=}
N 0 340 80 340 {lab=}
N 80 340 180 340 {lab=}
N 80 340 80 400 {lab=}
N 0 -140 180 -140 {lab=}
N 780 -140 780 -70 {lab=}
N 780 -10 780 40 {lab=}
N 960 -140 960 -70 {lab=}
N 960 -10 960 40 {lab=}
N 1160 -70 1160 -100 {lab=}
N 1160 -10 1160 40 {lab=}
N 1360 -70 1360 -100 {lab=}
N 1360 -10 1360 40 {lab=}
N 1160 -100 1360 -100 {lab=}
N 1360 -100 1420 -100 {lab=}
N 780 40 780 90 {lab=}
N 780 150 780 200 {lab=}
N 960 40 960 90 {lab=}
N 960 150 960 200 {lab=}
N 780 200 780 250 {lab=}
N 780 310 780 340 {lab=}
N 960 200 960 250 {lab=}
N 960 310 960 340 {lab=}
N 780 200 960 200 {lab=}
N 1160 70 1160 40 {lab=}
N 1160 130 1160 340 {lab=}
N 1360 70 1360 40 {lab=}
N 1360 130 1360 340 {lab=}
N 1160 340 1360 340 {lab=}
N 1360 340 1560 340 {lab=}
N 780 40 960 40 {lab=}
N 960 40 1160 40 {lab=}
N 1160 40 1360 40 {lab=}
N 780 340 860 340 {lab=}
N 860 340 960 340 {lab=}
N 860 340 860 400 {lab=}
N 780 -140 960 -140 {lab=}
N 1560 -140 1560 -70 {lab=}
N 1560 -10 1560 40 {lab=}
N 1740 -140 1740 -70 {lab=}
N 1740 -10 1740 40 {lab=}
N 1940 -70 1940 -100 {lab=}
N 1940 -10 1940 40 {lab=}
N 2140 -70 2140 -100 {lab=}
N 2140 -10 2140 40 {lab=}
N 1940 -100 2140 -100 {lab=}
N 2140 -100 2200 -100 {lab=}
N 1560 40 1560 90 {lab=}
N 1560 150 1560 200 {lab=}
N 1740 40 1740 90 {lab=}
N 1740 150 1740 200 {lab=}
N 1560 200 1560 250 {lab=}
N 1560 310 1560 340 {lab=}
N 1740 200 1740 250 {lab=}
N 1740 310 1740 340 {lab=}
N 1560 200 1740 200 {lab=}
N 1940 70 1940 40 {lab=}
N 1940 130 1940 340 {lab=}
N 2140 70 2140 40 {lab=}
N 2140 130 2140 340 {lab=}
N 1940 340 2140 340 {lab=}
N 2140 340 2340 340 {lab=}
N 1560 40 1740 40 {lab=}
N 1740 40 1940 40 {lab=}
N 1940 40 2140 40 {lab=}
N 1560 340 1640 340 {lab=}
N 1640 340 1740 340 {lab=}
N 1640 340 1640 400 {lab=}
N 1560 -140 1740 -140 {lab=}
N 2340 -140 2340 -70 {lab=}
N 2340 -10 2340 40 {lab=}
N 2520 -140 2520 -70 {lab=}
N 2520 -10 2520 40 {lab=}
N 2720 -70 2720 -100 {lab=}
N 2720 -10 2720 40 {lab=}
N 2920 -70 2920 -100 {lab=}
N 2920 -10 2920 40 {lab=}
N 2720 -100 2920 -100 {lab=}
N 2920 -100 2980 -100 {lab=}
N 2340 40 2340 90 {lab=}
N 2340 150 2340 200 {lab=}
N 2520 40 2520 90 {lab=}
N 2520 150 2520 200 {lab=}
N 2340 200 2340 250 {lab=}
N 2340 310 2340 340 {lab=}
N 2520 200 2520 250 {lab=}
N 2520 310 2520 340 {lab=}
N 2340 200 2520 200 {lab=}
N 2340 40 2520 40 {lab=}
N 2520 40 2720 40 {lab=}
N 2720 40 2920 40 {lab=}
N 2340 340 2420 340 {lab=}
N 2420 340 2520 340 {lab=}
N 2420 340 2420 400 {lab=}
N 2340 -140 2520 -140 {lab=}
N -60 -140 0 -140 {lab=}
N 180 -140 780 -140 {lab=}
N 1500 -140 1560 -140 {lab=}
N 1740 -140 2340 -140 {lab=}
N -300 70 -300 40 {lab=}
N -300 130 -300 340 {lab=}
N -160 70 -160 40 {lab=}
N -160 130 -160 340 {lab=}
N -360 40 -300 40 {lab=}
N -300 40 -160 40 {lab=}
N -300 340 -160 340 {lab=}
N -160 340 0 340 {lab=}
N 2920 40 2980 40 {lab=}
N 160 750 160 680 {lab=}
N 160 1050 160 1120 {lab=}
N 160 810 160 900 {lab=}
N 160 900 160 990 {lab=}
N 0 900 160 900 {lab=}
N 160 900 260 900 {lab=}
N 260 840 380 840 {lab=}
N 380 840 380 870 {lab=}
N 380 930 380 960 {lab=}
N 380 960 480 960 {lab=}
N 480 750 480 680 {lab=}
N 480 1050 480 1120 {lab=}
N 260 780 260 840 {lab=}
N 260 840 260 900 {lab=}
N 260 900 260 1020 {lab=}
N 480 810 480 900 {lab=}
N 480 900 480 960 {lab=}
N 480 960 480 990 {lab=}
N 260 780 440 780 {lab=}
N 260 1020 440 1020 {lab=}
N 700 750 700 680 {lab=}
N 700 1050 700 1120 {lab=}
N 620 780 620 900 {lab=}
N 620 900 620 1020 {lab=}
N 700 810 700 900 {lab=}
N 700 900 700 990 {lab=}
N 480 900 620 900 {lab=}
N 620 780 660 780 {lab=}
N 620 1020 660 1020 {lab=}
N 920 750 920 680 {lab=}
N 920 1050 920 1120 {lab=}
N 840 780 840 900 {lab=}
N 840 900 840 1020 {lab=}
N 920 810 920 900 {lab=}
N 920 900 920 990 {lab=}
N 700 900 840 900 {lab=}
N 840 780 880 780 {lab=}
N 840 1020 880 1020 {lab=}
N 1140 750 1140 680 {lab=}
N 1140 1050 1140 1120 {lab=}
N 1060 780 1060 900 {lab=}
N 1060 900 1060 1020 {lab=}
N 1140 810 1140 900 {lab=}
N 1140 900 1140 990 {lab=}
N 920 900 1060 900 {lab=}
N 1060 780 1100 780 {lab=}
N 1060 1020 1100 1020 {lab=}
N 1140 900 1240 900 {lab=}
N 1660 750 1660 680 {lab=}
N 1660 1050 1660 1120 {lab=}
N 1660 810 1660 900 {lab=}
N 1660 900 1660 990 {lab=}
N 1500 900 1660 900 {lab=}
N 1660 900 1760 900 {lab=}
N 1760 840 1880 840 {lab=}
N 1880 840 1880 870 {lab=}
N 1880 930 1880 960 {lab=}
N 1880 960 1980 960 {lab=}
N 1980 750 1980 680 {lab=}
N 1980 1050 1980 1120 {lab=}
N 1760 780 1760 840 {lab=}
N 1760 840 1760 900 {lab=}
N 1760 900 1760 1020 {lab=}
N 1980 810 1980 900 {lab=}
N 1980 900 1980 960 {lab=}
N 1980 960 1980 990 {lab=}
N 1760 780 1940 780 {lab=}
N 1760 1020 1940 1020 {lab=}
N 2200 750 2200 680 {lab=}
N 2200 1050 2200 1120 {lab=}
N 2120 780 2120 900 {lab=}
N 2120 900 2120 1020 {lab=}
N 2200 810 2200 900 {lab=}
N 2200 900 2200 990 {lab=}
N 1980 900 2120 900 {lab=}
N 2120 780 2160 780 {lab=}
N 2120 1020 2160 1020 {lab=}
N 2420 750 2420 680 {lab=}
N 2420 1050 2420 1120 {lab=}
N 2340 780 2340 900 {lab=}
N 2340 900 2340 1020 {lab=}
N 2420 810 2420 900 {lab=}
N 2420 900 2420 990 {lab=}
N 2200 900 2340 900 {lab=}
N 2340 780 2380 780 {lab=}
N 2340 1020 2380 1020 {lab=}
N 2640 750 2640 680 {lab=}
N 2640 1050 2640 1120 {lab=}
N 2560 780 2560 900 {lab=}
N 2560 900 2560 1020 {lab=}
N 2640 810 2640 900 {lab=}
N 2640 900 2640 990 {lab=}
N 2420 900 2560 900 {lab=}
N 2560 780 2600 780 {lab=}
N 2560 1020 2600 1020 {lab=}
N 2640 900 2740 900 {lab=}
N 160 1470 160 1400 {lab=}
N 160 1770 160 1840 {lab=}
N 160 1530 160 1620 {lab=}
N 160 1620 160 1710 {lab=}
N 0 1620 160 1620 {lab=}
N 160 1620 260 1620 {lab=}
N 260 1560 380 1560 {lab=}
N 380 1560 380 1590 {lab=}
N 380 1650 380 1680 {lab=}
N 380 1680 480 1680 {lab=}
N 480 1470 480 1400 {lab=}
N 480 1770 480 1840 {lab=}
N 260 1500 260 1560 {lab=}
N 260 1560 260 1620 {lab=}
N 260 1620 260 1740 {lab=}
N 480 1530 480 1620 {lab=}
N 480 1620 480 1680 {lab=}
N 480 1680 480 1710 {lab=}
N 260 1500 440 1500 {lab=}
N 260 1740 440 1740 {lab=}
N 700 1470 700 1400 {lab=}
N 700 1770 700 1840 {lab=}
N 620 1500 620 1620 {lab=}
N 620 1620 620 1740 {lab=}
N 700 1530 700 1620 {lab=}
N 700 1620 700 1710 {lab=}
N 480 1620 620 1620 {lab=}
N 620 1500 660 1500 {lab=}
N 620 1740 660 1740 {lab=}
N 920 1470 920 1400 {lab=}
N 920 1770 920 1840 {lab=}
N 840 1500 840 1620 {lab=}
N 840 1620 840 1740 {lab=}
N 920 1530 920 1620 {lab=}
N 920 1620 920 1710 {lab=}
N 700 1620 840 1620 {lab=}
N 840 1500 880 1500 {lab=}
N 840 1740 880 1740 {lab=}
N 1140 1470 1140 1400 {lab=}
N 1140 1770 1140 1840 {lab=}
N 1060 1500 1060 1620 {lab=}
N 1060 1620 1060 1740 {lab=}
N 1140 1530 1140 1620 {lab=}
N 1140 1620 1140 1710 {lab=}
N 920 1620 1060 1620 {lab=}
N 1060 1500 1100 1500 {lab=}
N 1060 1740 1100 1740 {lab=}
N 1140 1620 1240 1620 {lab=}
N 1660 1470 1660 1400 {lab=}
N 1660 1770 1660 1840 {lab=}
N 1660 1530 1660 1620 {lab=}
N 1660 1620 1660 1710 {lab=}
N 1500 1620 1660 1620 {lab=}
N 1660 1620 1760 1620 {lab=}
N 1760 1560 1880 1560 {lab=}
N 1880 1560 1880 1590 {lab=}
N 1880 1650 1880 1680 {lab=}
N 1880 1680 1980 1680 {lab=}
N 1980 1470 1980 1400 {lab=}
N 1980 1770 1980 1840 {lab=}
N 1760 1500 1760 1560 {lab=}
N 1760 1560 1760 1620 {lab=}
N 1760 1620 1760 1740 {lab=}
N 1980 1530 1980 1620 {lab=}
N 1980 1620 1980 1680 {lab=}
N 1980 1680 1980 1710 {lab=}
N 1760 1500 1940 1500 {lab=}
N 1760 1740 1940 1740 {lab=}
N 2200 1470 2200 1400 {lab=}
N 2200 1770 2200 1840 {lab=}
N 2120 1500 2120 1620 {lab=}
N 2120 1620 2120 1740 {lab=}
N 2200 1530 2200 1620 {lab=}
N 2200 1620 2200 1710 {lab=}
N 1980 1620 2120 1620 {lab=}
N 2120 1500 2160 1500 {lab=}
N 2120 1740 2160 1740 {lab=}
N 2420 1470 2420 1400 {lab=}
N 2420 1770 2420 1840 {lab=}
N 2340 1500 2340 1620 {lab=}
N 2340 1620 2340 1740 {lab=}
N 2420 1530 2420 1620 {lab=}
N 2420 1620 2420 1710 {lab=}
N 2200 1620 2340 1620 {lab=}
N 2340 1500 2380 1500 {lab=}
N 2340 1740 2380 1740 {lab=}
N 2640 1470 2640 1400 {lab=}
N 2640 1770 2640 1840 {lab=}
N 2560 1500 2560 1620 {lab=}
N 2560 1620 2560 1740 {lab=}
N 2640 1530 2640 1620 {lab=}
N 2640 1620 2640 1710 {lab=}
N 2420 1620 2560 1620 {lab=}
N 2560 1500 2600 1500 {lab=}
N 2560 1740 2600 1740 {lab=}
N 2640 1620 2740 1620 {lab=}
N -560 680 2640 680 {lab=}
N -560 1120 2640 1120 {lab=}
N -60 1400 2640 1400 {lab=}
N -60 1840 2640 1840 {lab=}
N -360 750 -360 680 {lab=}
N -360 1050 -360 1120 {lab=}
N -440 780 -440 900 {lab=}
N -440 900 -440 1020 {lab=}
N -440 780 -400 780 {lab=}
N -440 1020 -400 1020 {lab=}
N -500 900 -440 900 {lab=}
N -360 810 -360 900 {lab=}
N -360 900 -360 990 {lab=}
N -360 900 -260 900 {lab=}
C {lab_pin.sym} -20 -40 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 120 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 120 200 0 0 {name=l8 sig_type=std_logic lab=m_ip}
C {lab_wire.sym} 120 40 0 0 {name=l9 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} 80 400 0 1 {name=l10 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} 1140 -40 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -40 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 280 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 280 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 900 200 0 0 {name=l18 sig_type=std_logic lab=m_qp}
C {lab_wire.sym} 900 40 0 0 {name=l19 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} 860 400 0 1 {name=l20 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} 1540 -40 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -40 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 120 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 120 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 280 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 280 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1680 200 0 0 {name=l28 sig_type=std_logic lab=m_in}
C {lab_wire.sym} 1680 40 0 0 {name=l29 sig_type=std_logic lab=a_in}
C {lab_pin.sym} 1640 400 0 1 {name=l30 sig_type=std_logic lab=b_in}
C {lab_pin.sym} 2700 -40 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 -100 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 120 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 120 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 280 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2460 200 0 0 {name=l38 sig_type=std_logic lab=m_qn}
C {lab_wire.sym} 2460 40 0 0 {name=l39 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} 2420 400 0 1 {name=l40 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} -60 -140 0 0 {name=l41 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} 1500 -140 0 0 {name=l42 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} -360 40 0 0 {name=l43 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} 2980 40 0 1 {name=l44 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} 0 840 0 0 {name=l45 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} 160 780 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1020 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 780 0 0 {name=l48 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 120 1020 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 900 0 0 {name=l50 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 400 900 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 780 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1020 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 540 900 0 0 {name=l54 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 700 780 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1020 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 900 0 0 {name=l57 sig_type=std_logic lab=x2_ip}
C {lab_pin.sym} 920 780 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1020 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 980 900 0 0 {name=l60 sig_type=std_logic lab=x3_ip}
C {lab_pin.sym} 1140 780 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1020 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 900 0 1 {name=l63 sig_type=std_logic lab=LOI_P}
C {lab_pin.sym} 1500 840 0 0 {name=l64 sig_type=std_logic lab=b_in}
C {lab_pin.sym} 1660 780 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1020 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1020 0 0 {name=l68 sig_type=std_logic lab=TEST}
C {lab_wire.sym} 1720 900 0 0 {name=l69 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1900 900 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 780 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1020 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2040 900 0 0 {name=l73 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 2200 780 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1020 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2260 900 0 0 {name=l76 sig_type=std_logic lab=x2_in}
C {lab_pin.sym} 2420 780 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1020 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2480 900 0 0 {name=l79 sig_type=std_logic lab=x3_in}
C {lab_pin.sym} 2640 780 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1020 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 900 0 1 {name=l82 sig_type=std_logic lab=LOI_N}
C {lab_pin.sym} 0 1560 0 0 {name=l83 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} 160 1500 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1740 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1500 0 0 {name=l86 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 120 1740 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 1620 0 0 {name=l88 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 400 1620 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1500 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1740 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 540 1620 0 0 {name=l92 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 700 1500 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1740 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 1620 0 0 {name=l95 sig_type=std_logic lab=x2_qp}
C {lab_pin.sym} 920 1500 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1740 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 980 1620 0 0 {name=l98 sig_type=std_logic lab=x3_qp}
C {lab_pin.sym} 1140 1500 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 1740 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1620 0 1 {name=l101 sig_type=std_logic lab=LOQ_P}
C {lab_pin.sym} 1500 1560 0 0 {name=l102 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} 1660 1500 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1740 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1740 0 0 {name=l106 sig_type=std_logic lab=TEST}
C {lab_wire.sym} 1720 1620 0 0 {name=l107 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 1900 1620 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1500 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1740 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2040 1620 0 0 {name=l111 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 2200 1500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1740 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2260 1620 0 0 {name=l114 sig_type=std_logic lab=x2_qn}
C {lab_pin.sym} 2420 1500 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1740 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2480 1620 0 0 {name=l117 sig_type=std_logic lab=x3_qn}
C {lab_pin.sym} 2640 1500 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 1740 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1620 0 1 {name=l120 sig_type=std_logic lab=LOQ_N}
C {lab_pin.sym} -560 680 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 1120 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 1400 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 1840 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 780 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 1020 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 900 0 0 {name=l127 sig_type=std_logic lab=TEST}
C {lab_pin.sym} -260 900 0 1 {name=l128 sig_type=std_logic lab=test_b}
