LO driver first stage self-bias loop gain

* The loop cannot be opened inside lo_quadrature, so this bench rebuilds one
* chain's first stage from the same kit devices and sizes as the schematic.
* Keep them equal to CC_IP, RB_IP, MHN_IP, MHP_IP, MN1_IP, MP1_IP and stage two.

VDD vdd 0 {vdd}

* FILTER OUTPUT STAND-IN AND COUPLING
XRSRC b 0 0 sky130_fd_pr__res_high_po_5p73 L=4.0 mult=1 m=1
XCC b g sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* HOLD PAIR, BOTH OFF
XMHN g 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHP g vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* FIRST STAGE
XMN1 x1 g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 x1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 nrd=0.004028 nrs=0.004028 sa=0 sb=0 sd=0 mult=1 m=1

* SECOND AND THIRD STAGES AS LOAD
XMN2 x2 x1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.008056 nrs=0.008056 sa=0 sb=0 sd=0 mult=1 m=1
XMN3 x3 x2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 mult=1 m=1
XMP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 mult=1 m=1

* LOOP BROKEN AT THE FEEDBACK RESISTOR
* The inductor carries the DC bias, and the capacitor injects the test signal.
* A second feedback resistor, AC-grounded, keeps the resistor's load on x1.
LBREAK x1 ret 1G
CINJ inj ret 1
VINJ inj 0 DC 0 AC 1
XRB ret g 0 sky130_fd_pr__res_high_po_0p35 L=19 mult=1 m=1
XRLOAD x1 rload 0 sky130_fd_pr__res_high_po_0p35 L=19 mult=1 m=1
CLOAD rload 0 1

.control
set num_threads=1
op
print v(g) v(x1) v(x2)
ac dec 40 1e3 1e11
let loop = -v(x1)/v(ret)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=1e4
let phase_margin_deg = 180 + unity_deg
print phase_margin_deg
.endc
.end
