LO quadrature at the mixer switch gates

* SUPPLIES AND TEST RELEASE
VDD vdd 0 {vdd}
VDDMIX vdd_mix 0 {vdd}
VTEST test_src 0 PWL(0 {vdd} 100p 0)
RTEST test_src test 500

* LO SOURCE, 0 DBM INTO 100 OHM
VLOP lo_p_emf 0 SIN(0 0.447 {flo})
VLON lo_n_emf 0 SIN(0 -0.447 {flo})
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50
VFREQ lo_ghz 0 {flo/1e9}

* QUADRATURE GENERATOR AND MIXER LOADS
XDUT lo_p lo_n test loi_p loi_n loq_p loq_n vdd 0 lo_quadrature
XMIXI rf_p rf_n loi_p loi_n mix_i_p mix_i_n ibias_i vdd_mix 0 mixer
XMIXQ rf_p rf_n loq_p loq_n mix_q_p mix_q_n ibias_q vdd_mix 0 mixer
IBI vdd_mix ibias_i 400u
IBQ vdd_mix ibias_q 400u
* RF inputs at the balun's output level and impedance
VRF rf_dc 0 {vdd-0.38}
RRFP rf_dc rf_p 150
RRFN rf_dc rf_n 150

* TOP-LEVEL LO WIRES
CWLOIP loi_p 0 10f
CWLOIN loi_n 0 10f
CWLOQP loq_p 0 10f
CWLOQN loq_n 0 10f

* Full swing returns within 17 ns of the TEST release at every corner and crossing, so the
* fundamentals are taken over the 19 LO cycles or so from 30 ns to 38 ns. The step is capped at 10 ps,
* not the 2 ps print step: with the extracted block that moved the phase error by 0.014 degrees at most
* (ss_hot, ss_cold and ff_cold at one frequency each) and made the run six times shorter.
.control
set num_threads=1
op
print v(xdut.g_ip) v(xdut.g_in) v(xdut.g_qp) v(xdut.g_qn) v(xdut.a_qp) v(xdut.a_qn)

save v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(lo_ghz) v(vdd) i(vdd)
tran 2p 38n 30n 10p
meas tran supply_a avg i(vdd) from=30n to=38n
let supply_ma = -1000*supply_a
print supply_ma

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
