* Supply, bias source, LO source and output loads of the whole channel, for channel.inc and top.inc.
* The including deck defines flo and drives rf_in (through 50 ohm) and the logic pins that its level has.
* lo_emf can be set to 0 with alterparam to stop the LO.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 100u
Rbias ibias 0 1meg

* LO, 0 dBm AVAILABLE INTO 100 OHM DIFFERENTIAL
.param lo_emf=0.4472
Vlop lop_src 0 sin(0 {lo_emf} {flo} 0 0 0)
Rlop lop_src lo_p 50
Vlon lon_src 0 sin(0 {lo_emf} {flo} 0 0 180)
Rlon lon_src lo_n 50

* OUTPUT LOADS
Rload_i i_p i_n 100
Cload_ip i_p 0 1p
Cload_in i_n 0 1p
Rload_q q_p q_n 100
Cload_qp q_p 0 1p
Cload_qn q_n 0 1p
