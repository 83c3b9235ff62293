downconverter: test-mode gain steps of the analog channel, for the mismatch samples of the test-mode bench
* The test-mode half of test_mode.sp with the gain code held by sources in place of the sequencer: TEST is
* held, the LO is off and the 1 MHz tone at -52 dBm is on. The code goes to 1, 2, 3 and back to 0 at the
* times at which test_mode.sp's strobes step the count, and each code is read in the same windows. A
* mismatch sample moves the analog chains, which this deck runs, and leaves the logic's codes as they are,
* so the samples run it instead of the whole top level, in about a sixth of the time; the logic's count
* and its wrap are judged at the corners on the top level.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

* KLU, as in the top-level deck that this one stands in for
.option klu

.param flo=2.45e9 ptest_dbm=-52 ftest=1e6
.param s1=4.1u s2=5.6u s3=7.1u s4=8.6u
.param w0=4u w1=5.5u w2=7u w3=8.5u w4=10u
.csparam ftest={ftest}
.csparam w0={w0}
.csparam w1={w1}
.csparam w2={w2}
.csparam w3={w3}
.csparam w4={w4}

* TESTER TONE, DC BLOCKED
Vtone rf_src 0 sin(0 {sqrt(8*50*1e-3*pwr(10, ptest_dbm/10))} {ftest})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* TEST HELD, STROBE LOW
Vtest test_src 0 {vdd}
Rtest test_src test 500
Vstrobe strobe_src 0 0
Rstrobe strobe_src strobe 500

* THE CODE AS THE SEQUENCER STEPS IT: 0, 1, 2, 3, then 0 again after the fourth strobe
Vg1 g1_src 0 pwl(0 0 {s2} 0 {s2+200p} {vdd} {s4} {vdd} {s4+200p} 0)
Rg1 g1_src gain1 500
Vg0 g0_src 0 pwl(0 0 {s1} 0 {s1+200p} {vdd} {s2} {vdd} {s2+200p} 0 {s3} 0 {s3+200p} {vdd} {s4} {vdd}
+ {s4+200p} 0)
Rg0 g0_src gain0 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LO SOURCES OFF
alterparam lo_emf = 0
reset
print ftest w0 w1 w2 w3 w4 > test_mode_test.par
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
tran 1n $&w4 0 2n
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let loi_p = v(xdut.loi_p)
let loi_n = v(xdut.loi_n)
let loq_p = v(xdut.loq_p)
let loq_n = v(xdut.loq_n)
wrdata test_mode_test.txt vrf vi vq loi_p loi_n loq_p loq_n
.endc
.end
