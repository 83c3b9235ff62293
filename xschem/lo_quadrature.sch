v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1600 -600 0 0 {name=p1 lab=LO_P}
C {ipin.sym} -1600 -560 0 0 {name=p2 lab=LO_N}
C {ipin.sym} -1600 -520 0 0 {name=p3 lab=TEST}
C {opin.sym} -1500 -600 0 0 {name=p4 lab=LOI_P}
C {opin.sym} -1500 -560 0 0 {name=p5 lab=LOI_N}
C {opin.sym} -1500 -520 0 0 {name=p6 lab=LOQ_P}
C {opin.sym} -1500 -480 0 0 {name=p7 lab=LOQ_N}
C {iopin.sym} -1600 -440 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1600 -400 0 0 {name=p9 lab=VSS}

T {POLYPHASE STAGE 1} -1340 -120 0 0 0.4 0.4 {}
T {150 ohm as two 300 ohm strips for matching} -1340 -90 0 0 0.25 0.25 {}
T {0.53 pF as two units, 2.0 GHz} -1140 -90 0 0 0.25 0.25 {}
T {Q inputs tied to VSS, which also gives the Q half its DC path} -1340 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -1300 0 0 0 {name=R1A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1300 -30 0 0 {name=l1 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} -1300 30 0 0 {name=l2 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -1320 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -1200 0 0 0 {name=R1B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 -30 0 0 {name=l4 sig_type=std_logic lab=LO_P}
C {lab_pin.sym} -1200 30 0 0 {name=l5 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -1220 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 0 0 0 {name=C1A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 -30 0 0 {name=l301 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -1100 30 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 0 0 0 {name=C1B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1040 -30 0 0 {name=l303 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -1040 30 0 0 {name=l304 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po_5p73.sym} -1300 400 0 0 {name=R2A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1300 370 0 0 {name=l9 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} -1300 430 0 0 {name=l10 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -1320 400 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -1200 400 0 0 {name=R2B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 370 0 0 {name=l12 sig_type=std_logic lab=LO_N}
C {lab_pin.sym} -1200 430 0 0 {name=l13 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -1220 400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 400 0 0 {name=C2A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 370 0 0 {name=l305 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -1100 430 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 400 0 0 {name=C2B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1040 370 0 0 {name=l307 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -1040 430 0 0 {name=l308 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/res_high_po_5p73.sym} -1300 800 0 0 {name=R3A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1300 770 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 830 0 0 {name=l18 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -1320 800 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -1200 800 0 0 {name=R3B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 770 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1200 830 0 0 {name=l21 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -1220 800 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 800 0 0 {name=C3A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 770 0 0 {name=l309 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -1100 830 0 0 {name=l310 sig_type=std_logic lab=LO_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 800 0 0 {name=C3B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1040 770 0 0 {name=l311 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -1040 830 0 0 {name=l312 sig_type=std_logic lab=LO_P}

C {sky130_fd_pr/res_high_po_5p73.sym} -1300 1200 0 0 {name=R4A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1300 1170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 1230 0 0 {name=l26 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -1320 1200 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -1200 1200 0 0 {name=R4B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -1200 1170 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1200 1230 0 0 {name=l29 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -1220 1200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 1200 0 0 {name=C4A model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 1170 0 0 {name=l313 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -1100 1230 0 0 {name=l314 sig_type=std_logic lab=LO_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 1200 0 0 {name=C4B model=cap_mim_m3_1 W=11.34 L=11.34 MF=1 spiceprefix=X}
C {lab_pin.sym} -1040 1170 0 0 {name=l315 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -1040 1230 0 0 {name=l316 sig_type=std_logic lab=LO_N}

T {POLYPHASE STAGE 2} -940 -120 0 0 0.4 0.4 {}
T {300 ohm as 2 x 2 strips, 0.18 pF as two units, 2.95 GHz} -940 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -960 -60 0 0 {name=R5A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 -90 0 0 {name=l317 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -960 -30 0 0 {name=l318 sig_type=std_logic lab=m_ip}
C {lab_pin.sym} -980 -60 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 -60 0 0 {name=R5B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 -90 0 0 {name=l320 sig_type=std_logic lab=a_ip}
C {lab_pin.sym} -900 -30 0 0 {name=l321 sig_type=std_logic lab=m_ip}
C {lab_pin.sym} -920 -60 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -960 60 0 0 {name=R5C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 30 0 0 {name=l323 sig_type=std_logic lab=m_ip}
C {lab_pin.sym} -960 90 0 0 {name=l324 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} -980 60 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 60 0 0 {name=R5D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 30 0 0 {name=l326 sig_type=std_logic lab=m_ip}
C {lab_pin.sym} -900 90 0 0 {name=l327 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} -920 60 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 0 0 0 {name=C5A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -30 0 0 {name=l329 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} -800 30 0 0 {name=l330 sig_type=std_logic lab=a_qn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -740 0 0 0 {name=C5B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -740 -30 0 0 {name=l331 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} -740 30 0 0 {name=l332 sig_type=std_logic lab=a_qn}

C {sky130_fd_pr/res_high_po_5p73.sym} -960 340 0 0 {name=R6A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 310 0 0 {name=l333 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -960 370 0 0 {name=l334 sig_type=std_logic lab=m_in}
C {lab_pin.sym} -980 340 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 340 0 0 {name=R6B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 310 0 0 {name=l336 sig_type=std_logic lab=a_in}
C {lab_pin.sym} -900 370 0 0 {name=l337 sig_type=std_logic lab=m_in}
C {lab_pin.sym} -920 340 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -960 460 0 0 {name=R6C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 430 0 0 {name=l339 sig_type=std_logic lab=m_in}
C {lab_pin.sym} -960 490 0 0 {name=l340 sig_type=std_logic lab=b_in}
C {lab_pin.sym} -980 460 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 460 0 0 {name=R6D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 430 0 0 {name=l342 sig_type=std_logic lab=m_in}
C {lab_pin.sym} -900 490 0 0 {name=l343 sig_type=std_logic lab=b_in}
C {lab_pin.sym} -920 460 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 400 0 0 {name=C6A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 370 0 0 {name=l345 sig_type=std_logic lab=b_in}
C {lab_pin.sym} -800 430 0 0 {name=l346 sig_type=std_logic lab=a_qp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -740 400 0 0 {name=C6B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -740 370 0 0 {name=l347 sig_type=std_logic lab=b_in}
C {lab_pin.sym} -740 430 0 0 {name=l348 sig_type=std_logic lab=a_qp}

C {sky130_fd_pr/res_high_po_5p73.sym} -960 740 0 0 {name=R7A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 710 0 0 {name=l349 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -960 770 0 0 {name=l350 sig_type=std_logic lab=m_qp}
C {lab_pin.sym} -980 740 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 740 0 0 {name=R7B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 710 0 0 {name=l352 sig_type=std_logic lab=a_qp}
C {lab_pin.sym} -900 770 0 0 {name=l353 sig_type=std_logic lab=m_qp}
C {lab_pin.sym} -920 740 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -960 860 0 0 {name=R7C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 830 0 0 {name=l355 sig_type=std_logic lab=m_qp}
C {lab_pin.sym} -960 890 0 0 {name=l356 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} -980 860 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 860 0 0 {name=R7D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 830 0 0 {name=l358 sig_type=std_logic lab=m_qp}
C {lab_pin.sym} -900 890 0 0 {name=l359 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} -920 860 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 800 0 0 {name=C7A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 770 0 0 {name=l361 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} -800 830 0 0 {name=l362 sig_type=std_logic lab=a_ip}
C {sky130_fd_pr/cap_mim_m3_1.sym} -740 800 0 0 {name=C7B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -740 770 0 0 {name=l363 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} -740 830 0 0 {name=l364 sig_type=std_logic lab=a_ip}

C {sky130_fd_pr/res_high_po_5p73.sym} -960 1140 0 0 {name=R8A L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 1110 0 0 {name=l365 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -960 1170 0 0 {name=l366 sig_type=std_logic lab=m_qn}
C {lab_pin.sym} -980 1140 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 1140 0 0 {name=R8B L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 1110 0 0 {name=l368 sig_type=std_logic lab=a_qn}
C {lab_pin.sym} -900 1170 0 0 {name=l369 sig_type=std_logic lab=m_qn}
C {lab_pin.sym} -920 1140 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -960 1260 0 0 {name=R8C L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -960 1230 0 0 {name=l371 sig_type=std_logic lab=m_qn}
C {lab_pin.sym} -960 1290 0 0 {name=l372 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} -980 1260 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} -900 1260 0 0 {name=R8D L=4.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -900 1230 0 0 {name=l374 sig_type=std_logic lab=m_qn}
C {lab_pin.sym} -900 1290 0 0 {name=l375 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} -920 1260 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1200 0 0 {name=C8A model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 1170 0 0 {name=l377 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} -800 1230 0 0 {name=l378 sig_type=std_logic lab=a_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} -740 1200 0 0 {name=C8B model=cap_mim_m3_1 W=6.53 L=6.53 MF=1 spiceprefix=X}
C {lab_pin.sym} -740 1170 0 0 {name=l379 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} -740 1230 0 0 {name=l380 sig_type=std_logic lab=a_in}

T {TEST INVERTER} -440 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l57 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -420 -400 0 0 {name=l58 sig_type=std_logic lab=TEST}
C {lab_pin.sym} -380 -370 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -400 0 0 {name=l62 sig_type=std_logic lab=TEST}
C {lab_pin.sym} -280 -370 0 0 {name=l63 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -280 -400 0 0 {name=l64 sig_type=std_logic lab=VDD}

T {CHAIN I+} -40 -120 0 0 0.4 0.4 {}
T {0.5 pF coupling} -40 -90 0 0 0.25 0.25 {}
T {20 kohm self-bias} 60 60 0 0 0.25 0.25 {}
T {hold pair, nMOS is the dummy} 160 60 0 0 0.25 0.25 {}
T {lvt so both devices conduct at ss_cold, area for Vth matching} 360 60 0 0 0.25 0.25 {}
T {lvt, trip point tracks the first stage} 560 90 0 0 0.25 0.25 {}
T {tapered for sharp edges on two W=12 switch gates} 760 60 0 0 0.25 0.25 {}
T {Few wide fingers, each gate contacted at both ends, keep the extracted chains small enough to simulate.} 360 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CC_IP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l67 sig_type=std_logic lab=b_ip}
C {lab_pin.sym} 0 30 0 0 {name=l68 sig_type=std_logic lab=g_ip}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RB_IP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l69 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 100 30 0 0 {name=l70 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 80 0 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MHN_IP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l72 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 180 0 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MHP_IP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l77 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 30 0 0 {name=l78 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 320 0 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN1_IP W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l80 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 380 0 0 0 {name=l81 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 420 30 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1_IP W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l85 sig_type=std_logic lab=g_ip}
C {lab_pin.sym} 520 30 0 0 {name=l86 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 520 0 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN2_IP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l88 sig_type=std_logic lab=x2_ip}
C {lab_pin.sym} 580 0 0 0 {name=l89 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 620 30 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP2_IP W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l93 sig_type=std_logic lab=x1_ip}
C {lab_pin.sym} 720 30 0 0 {name=l94 sig_type=std_logic lab=x2_ip}
C {lab_pin.sym} 720 0 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3_IP W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l96 sig_type=std_logic lab=x3_ip}
C {lab_pin.sym} 780 0 0 0 {name=l97 sig_type=std_logic lab=x2_ip}
C {lab_pin.sym} 820 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3_IP W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l101 sig_type=std_logic lab=x2_ip}
C {lab_pin.sym} 920 30 0 0 {name=l102 sig_type=std_logic lab=x3_ip}
C {lab_pin.sym} 920 0 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4_IP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l104 sig_type=std_logic lab=LOI_P}
C {lab_pin.sym} 980 0 0 0 {name=l105 sig_type=std_logic lab=x3_ip}
C {lab_pin.sym} 1020 30 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP4_IP W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l109 sig_type=std_logic lab=x3_ip}
C {lab_pin.sym} 1120 30 0 0 {name=l110 sig_type=std_logic lab=LOI_P}
C {lab_pin.sym} 1120 0 0 0 {name=l111 sig_type=std_logic lab=VDD}

T {CHAIN I-} -40 280 0 0 0.4 0.4 {}
T {hold pair, pMOS is the dummy} 160 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CC_IN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l114 sig_type=std_logic lab=b_in}
C {lab_pin.sym} 0 430 0 0 {name=l115 sig_type=std_logic lab=g_in}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 400 0 0 {name=RB_IN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l116 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 100 430 0 0 {name=l117 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 80 400 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MHN_IN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l119 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 180 400 0 0 {name=l120 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 220 430 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MHP_IN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l125 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 320 400 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MN1_IN W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l127 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 380 400 0 0 {name=l128 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 420 430 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MP1_IN W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l132 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 520 430 0 0 {name=l133 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 520 400 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MN2_IN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l135 sig_type=std_logic lab=x2_in}
C {lab_pin.sym} 580 400 0 0 {name=l136 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 620 430 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MP2_IN W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 400 0 0 {name=l140 sig_type=std_logic lab=x1_in}
C {lab_pin.sym} 720 430 0 0 {name=l141 sig_type=std_logic lab=x2_in}
C {lab_pin.sym} 720 400 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN3_IN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l143 sig_type=std_logic lab=x3_in}
C {lab_pin.sym} 780 400 0 0 {name=l144 sig_type=std_logic lab=x2_in}
C {lab_pin.sym} 820 430 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP3_IN W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l148 sig_type=std_logic lab=x2_in}
C {lab_pin.sym} 920 430 0 0 {name=l149 sig_type=std_logic lab=x3_in}
C {lab_pin.sym} 920 400 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN4_IN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l151 sig_type=std_logic lab=LOI_N}
C {lab_pin.sym} 980 400 0 0 {name=l152 sig_type=std_logic lab=x3_in}
C {lab_pin.sym} 1020 430 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MP4_IN W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l156 sig_type=std_logic lab=x3_in}
C {lab_pin.sym} 1120 430 0 0 {name=l157 sig_type=std_logic lab=LOI_N}
C {lab_pin.sym} 1120 400 0 0 {name=l158 sig_type=std_logic lab=VDD}

T {CHAIN Q+} -40 680 0 0 0.4 0.4 {}
T {hold pair, nMOS is the dummy} 160 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CC_QP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l161 sig_type=std_logic lab=b_qp}
C {lab_pin.sym} 0 830 0 0 {name=l162 sig_type=std_logic lab=g_qp}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 800 0 0 {name=RB_QP L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 770 0 0 {name=l163 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 100 830 0 0 {name=l164 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 80 800 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MHN_QP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l166 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 180 800 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 830 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MHP_QP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l171 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 830 0 0 {name=l172 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 320 800 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MN1_QP W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l174 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 380 800 0 0 {name=l175 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 420 830 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MP1_QP W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l179 sig_type=std_logic lab=g_qp}
C {lab_pin.sym} 520 830 0 0 {name=l180 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 520 800 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MN2_QP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l182 sig_type=std_logic lab=x2_qp}
C {lab_pin.sym} 580 800 0 0 {name=l183 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 620 830 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MP2_QP W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l187 sig_type=std_logic lab=x1_qp}
C {lab_pin.sym} 720 830 0 0 {name=l188 sig_type=std_logic lab=x2_qp}
C {lab_pin.sym} 720 800 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN3_QP W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l190 sig_type=std_logic lab=x3_qp}
C {lab_pin.sym} 780 800 0 0 {name=l191 sig_type=std_logic lab=x2_qp}
C {lab_pin.sym} 820 830 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP3_QP W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l195 sig_type=std_logic lab=x2_qp}
C {lab_pin.sym} 920 830 0 0 {name=l196 sig_type=std_logic lab=x3_qp}
C {lab_pin.sym} 920 800 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4_QP W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l198 sig_type=std_logic lab=LOQ_P}
C {lab_pin.sym} 980 800 0 0 {name=l199 sig_type=std_logic lab=x3_qp}
C {lab_pin.sym} 1020 830 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MP4_QP W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 800 0 0 {name=l203 sig_type=std_logic lab=x3_qp}
C {lab_pin.sym} 1120 830 0 0 {name=l204 sig_type=std_logic lab=LOQ_P}
C {lab_pin.sym} 1120 800 0 0 {name=l205 sig_type=std_logic lab=VDD}

T {CHAIN Q-} -40 1080 0 0 0.4 0.4 {}
T {hold pair, pMOS is the dummy} 160 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC_QN model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l208 sig_type=std_logic lab=b_qn}
C {lab_pin.sym} 0 1230 0 0 {name=l209 sig_type=std_logic lab=g_qn}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1200 0 0 {name=RB_QN L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1170 0 0 {name=l210 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 100 1230 0 0 {name=l211 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 80 1200 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MHN_QN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l213 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 180 1200 0 0 {name=l214 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 220 1230 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MHP_QN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1230 0 0 {name=l219 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 320 1200 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MN1_QN W=24 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l221 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 380 1200 0 0 {name=l222 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 420 1230 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MP1_QN W=72 L=0.35 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l226 sig_type=std_logic lab=g_qn}
C {lab_pin.sym} 520 1230 0 0 {name=l227 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 520 1200 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MN2_QN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l229 sig_type=std_logic lab=x2_qn}
C {lab_pin.sym} 580 1200 0 0 {name=l230 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 620 1230 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MP2_QN W=36 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1200 0 0 {name=l234 sig_type=std_logic lab=x1_qn}
C {lab_pin.sym} 720 1230 0 0 {name=l235 sig_type=std_logic lab=x2_qn}
C {lab_pin.sym} 720 1200 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN3_QN W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l237 sig_type=std_logic lab=x3_qn}
C {lab_pin.sym} 780 1200 0 0 {name=l238 sig_type=std_logic lab=x2_qn}
C {lab_pin.sym} 820 1230 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MP3_QN W=15 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l242 sig_type=std_logic lab=x2_qn}
C {lab_pin.sym} 920 1230 0 0 {name=l243 sig_type=std_logic lab=x3_qn}
C {lab_pin.sym} 920 1200 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN4_QN W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l245 sig_type=std_logic lab=LOQ_N}
C {lab_pin.sym} 980 1200 0 0 {name=l246 sig_type=std_logic lab=x3_qn}
C {lab_pin.sym} 1020 1230 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MP4_QN W=30 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1200 0 0 {name=l250 sig_type=std_logic lab=x3_qn}
C {lab_pin.sym} 1120 1230 0 0 {name=l251 sig_type=std_logic lab=LOQ_N}
C {lab_pin.sym} 1120 1200 0 0 {name=l252 sig_type=std_logic lab=VDD}
