downconverter: RF-mode gain of each state, the reference of the test-mode bench
* One transient with the LO running, IF at LO + 20 MHz at -40 dBm, TEST released at t = 0 and the gain
* code stepped 3, 2, 1, 0. Each state is read over one 20 MHz period after 5 ns of settling (40 ns for the
* first, as in the conversion bench).
* The logic only passes GAIN1 and GAIN0 through in RF mode, so the analog channel runs here with its codes
* from the pins through 500 ohm. The channel is the netlist's first instance in this deck and in the
* test-mode deck, so that a mismatch sample draws the same devices in both.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

* KLU, as in the test-mode deck that this run is compared with
.option klu

.param flo=2.45e9 fif=20e6 prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param t3=90n t2=145n t1=200n t0=255n
.csparam flo={flo}
.csparam fif={fif}
.csparam t3={t3}
.csparam t2={t2}
.csparam t1={t1}
.csparam t0={t0}
.csparam supply={vdd}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 sin(0 {emf} {flo+fif})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* GAIN CODE 3, 2, 1, 0, 200 PS EDGES
Vg1 g1_src 0 pwl(0 {vdd} {t2} {vdd} {t2+200p} 0)
Rg1 g1_src gain1 500
Vg0 g0_src 0 pwl(0 {vdd} {t3} {vdd} {t3+200p} 0 {t2} 0 {t2+200p} {vdd} {t1} {vdd} {t1+200p} 0)
Rg0 g0_src gain0 500

* TEST RELEASED AT 0, COMPARATOR CLOCK LOW
Vtest test_src 0 pwl(0 {vdd} 100p 0)
Rtest test_src test 500
Vstrobe strobe_src 0 0
Rstrobe strobe_src strobe 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
print flo fif t3 t2 t1 t0 supply > test_mode_rf.par
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p $&t0 0 20p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata test_mode_rf.txt vrf vi vq
.endc
.end
