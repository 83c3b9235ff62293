downconverter: test-mode gain steps against RF-mode gain steps
* RF mode: one transient with the LO running, IF at LO + 20 MHz at -40 dBm, TEST released at t = 0 and
* the gain code stepped 3, 2, 1, 0. Each state is read over one 20 MHz period after 10 ns of settling
* (60 ns for the first, while the coupling networks settle).
* Test mode: TEST held, LO sources off, AC at 1 MHz in each state, as the production tester reads it.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 fif=20e6 prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param t3=110n t2=170n t1=230n t0=290n
.csparam fif={fif}
.csparam t3={t3}
.csparam t2={t2}
.csparam t1={t1}
.csparam t0={t0}
.csparam supply={vdd}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 dc 0 ac 1 sin(0 {emf} {flo+fif})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* GAIN CODE 3, 2, 1, 0 WITH 200 PS EDGES
Vg1 g1_src 0 dc {vdd} pwl(0 {vdd} {t2} {vdd} {t2+200p} 0)
Rg1 g1_src gain1 500
Vg0 g0_src 0 dc {vdd} pwl(0 {vdd} {t3} {vdd} {t3+200p} 0 {t2} 0 {t2+200p} {vdd} {t1} {vdd} {t1+200p} 0)
Rg0 g0_src gain0 500

* TEST RELEASED AT 0 IN THE TRANSIENT, HELD IN AC
Vtest test_src 0 dc {vdd} pwl(0 {vdd} 100p 0)
Rtest test_src test 500

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p $&t0 0 20p
linearize v(i_p) v(i_n) v(q_p) v(q_n)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
set wr_singlescale
set wr_vecnames
wrdata test_mode_rf.txt vi vq
print fif t3 t2 t1 t0 > test_mode.par

echo "state gi_db gq_db" > test_mode_ac.txt
foreach code 0 1 2 3
  let g1 = supply * ($code gt 1)
  let g0 = supply * ($code - 2 * ($code gt 1))
  alter vg1 dc = $&g1
  alter vg0 dc = $&g0
  ac lin 1 1e6 1e6
  let gi = db(v(i_p) - v(i_n))
  let gq = db(v(q_p) - v(q_n))
  echo "$code $&gi $&gq" >> test_mode_ac.txt
end
.endc
.end
