LO driver start-up after supply ramp and test-mode release

* SUPPLY RAMP AND TEST PULSE
VDD vdd 0 PWL(0 0 10n {vdd})
VTEST test_src 0 PWL(0 0 100n 0 100.2n {vdd} 130n {vdd} 130.2n 0)
RTEST test_src test 500

* LO SOURCE, 0 DBM INTO 100 OHM
VLOP lo_p_emf 0 SIN(0 0.447 2.45e9)
VLON lo_n_emf 0 SIN(0 -0.447 2.45e9)
RLOP lo_p_emf lo_p 50
RLON lo_n_emf lo_n 50
VFREQ lo_ghz 0 2.45

* QUADRATURE GENERATOR AND MIXER LOADS
XDUT lo_p lo_n test loi_p loi_n loq_p loq_n vdd 0 lo_quadrature
XMIXI rf_p rf_n loi_p loi_n mix_i_p mix_i_n ibias_i vdd 0 mixer
XMIXQ rf_p rf_n loq_p loq_n mix_q_p mix_q_n ibias_q vdd 0 mixer
IBI vdd ibias_i PWL(0 0 10n 400u)
IBQ vdd ibias_q PWL(0 0 10n 400u)
VRF rf_dc 0 0.9
RRFP rf_dc rf_p 50
RRFN rf_dc rf_n 50

* The supply segment ends when TEST rises at 100 ns, and the release segment
* runs 70 ns (171 LO cycles) after TEST falls at 130 ns.
.control
set num_threads=1
save v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vdd) v(test) v(lo_ghz)
tran 5p 200n 0 10p
linearize v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vdd) v(test) v(lo_ghz)
let gate_ip = v(loi_p)
let gate_in = v(loi_n)
let gate_qp = v(loq_p)
let gate_qn = v(loq_n)
let supply = v(vdd)
let test_pin = v(test)
let lo_ghz = v(lo_ghz)
set wr_singlescale
set wr_vecnames
wrdata startup.txt gate_ip gate_in gate_qp gate_qn supply test_pin lo_ghz
.endc
.end
