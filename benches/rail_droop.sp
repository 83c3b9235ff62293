Supply droop inside lo_quadrature, extracted with wire resistance, at its switch-gate loads

* The circuit of the quadrature bench. Every node is saved over the last 4 ns (about ten LO cycles)
* and written as a binary raw file; measure.rail_droop finds in the extracted netlist the supply
* nodes at the sources of each output inverter and prints how far they fall from the pins.

.param flo=2.45e9

* SUPPLIES AND TEST RELEASE
VDD vdd 0 {vdd}
VTEST test_src 0 PWL(0 {vdd} 100p 0)
RTEST test_src test 500

* LO SOURCE, 0 DBM INTO 100 OHM
VLOP lo_p_emf 0 SIN(0 0.447 {flo})
VLON lo_n_emf 0 SIN(0 -0.447 {flo})
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50

XDUT lo_p lo_n test loi_p loi_n loq_p loq_n vdd 0 lo_quadrature

* TOP-LEVEL LO WIRES
CWLOIP loi_p 0 10f
CWLOIN loi_n 0 10f
CWLOQP loq_p 0 10f
CWLOQN loq_n 0 10f

* SWITCH-GATE LOADS, as in the quadrature bench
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

.control
set num_threads=1
save all
tran 2p 38n 34n 10p
write rail_droop.raw
.endc
.end
