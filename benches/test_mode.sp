downconverter: test-mode gain and gain steps against RF mode
* RF mode: one transient with the LO running, IF at LO + 20 MHz at -40 dBm, TEST released at t = 0 and
* the gain code stepped 3, 2, 1, 0. Each state is read over one 20 MHz period after 5 ns of settling
* (40 ns for the first, as in the conversion bench).
* Test mode: TEST held, LO sources off, AC at 1 MHz in each state, as the production tester reads it.
* Gains are taken over the tone at RF_IN in both modes. Each test-mode state also gets an operating
* point for the output offsets and the held switch-gate levels.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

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
set wr_singlescale
set wr_vecnames
print flo fif t3 t2 t1 t0 supply > test_mode.par

* RF MODE
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
tran 10p $&t0 0 20p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
wrdata test_mode_rf.txt vrf vi vq
destroy all

* TEST MODE
echo "state gi_db gq_db" > test_mode_ac.txt
echo "state offset_i offset_q loi_p loi_n loq_p loq_n" > test_mode_op.txt
foreach code 0 1 2 3
  let g1 = supply * ($code gt 1)
  let g0 = supply * ($code - 2 * ($code gt 1))
  alter vg1 dc = $&g1
  alter vg0 dc = $&g0
  op
  let offset_i = v(i_p) - v(i_n)
  let offset_q = v(q_p) - v(q_n)
  let loi_p = v(xdut.loi_p)
  let loi_n = v(xdut.loi_n)
  let loq_p = v(xdut.loq_p)
  let loq_n = v(xdut.loq_n)
  echo "$code $&offset_i $&offset_q $&loi_p $&loi_n $&loq_p $&loq_n" >> test_mode_op.txt
  ac lin 1 1e6 1e6
  let gi = db((v(i_p) - v(i_n)) / v(rf_in))
  let gq = db((v(q_p) - v(q_n)) / v(rf_in))
  echo "$code $&gi $&gq" >> test_mode_ac.txt
  destroy all
end
.endc
.end
