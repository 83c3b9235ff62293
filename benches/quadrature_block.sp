LO quadrature of lo_quadrature alone at its switch-gate loads

* SUPPLIES AND TEST RELEASE
VDD vdd 0 {vdd}
VTEST test_src 0 PWL(0 {vdd} 100p 0)
RTEST test_src test 500

* LO SOURCE, 0 DBM INTO 100 OHM
VLOP lo_p_emf 0 SIN(0 0.447 {flo})
VLON lo_n_emf 0 SIN(0 -0.447 {flo})
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50
VFREQ lo_ghz 0 {flo/1e9}

XDUT lo_p lo_n test loi_p loi_n loq_p loq_n vdd 0 lo_quadrature

* TOP-LEVEL LO WIRES
CWLOIP loi_p 0 10f
CWLOIN loi_n 0 10f
CWLOQP loq_p 0 10f
CWLOQN loq_n 0 10f

* SWITCH-GATE LOADS
* Each rail drives two W=12 switches of one mixer, as in the mixer cell. Drains sit at the mixer
* output level and each tail carries the 0.59 mA that the mixer's switch pair carries.
VOUT out 0 {vdd-0.41}
XSI1 out loi_p tail_ip 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSI2 out loi_n tail_ip 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSI3 out loi_p tail_in 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSI4 out loi_n tail_in 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSQ1 out loq_p tail_qp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSQ2 out loq_n tail_qp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSQ3 out loq_p tail_qn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XSQ4 out loq_n tail_qn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
ITIP tail_ip 0 0.59m
ITIN tail_in 0 0.59m
ITQP tail_qp 0 0.59m
ITQN tail_qn 0 0.59m

* Full swing returns within 17 ns of the TEST release at every corner and crossing, so the
* fundamentals are taken over the 19 LO cycles or so from 30 ns to 38 ns. The step is capped at 10 ps,
* not the 2 ps print step: with the extracted block that moved the phase error by 0.014 degrees at most
* (ss_hot, ss_cold and ff_cold at one frequency each) and made the run six times shorter.
* KLU solves the extracted block's matrix about four times faster than the default solver: at tt and
* 2.45 GHz the run went from 263 s to 69 s with the same time points, and the same phase error, 0.1662
* degrees, with no sample of the waveforms apart by more than 10 nV (CI build of 8047eb5).
.option klu
.control
set num_threads=1
save v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(lo_ghz) v(vdd)
tran 2p 38n 30n 10p
linearize v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(lo_ghz) v(vdd)
let gate_i = v(loi_p) - v(loi_n)
let gate_q = v(loq_p) - v(loq_n)
let gate_ip = v(loi_p)
let gate_in = v(loi_n)
let gate_qp = v(loq_p)
let gate_qn = v(loq_n)
let supply = v(vdd)
let lo_ghz = v(lo_ghz)
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt gate_i gate_q gate_ip gate_in gate_qp gate_qn supply lo_ghz
.endc
.end
