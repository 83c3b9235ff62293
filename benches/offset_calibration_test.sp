downconverter: DC-offset calibration of I and Q in test mode, against the test-mode offset
* TEST is held and the LO is off, as on a tester without a 2.45 GHz source. RESET_N, low for the operating
* point, clears the count and sets both trim codes to mid-scale. Three strobes with CAL low step the gain
* count to state 3, then CAL rises and seven strobes at the datasheet's fastest timing (10 ns high, 70 ns
* low) run the search. The offset before is read over the 20 ns before CAL rises and the residual from
* 10 ns after CAL falls, each a mean over 20 ns.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/top.inc

* KLU halves the run time of this transient; it breaks only .noise, which this bench does not run.
.option klu

.param flo=2.45e9 edge=1n high=10n period=80n first=70n read=20n
.param cal_on={first+3*period-8n} cal_off={first+9*period+high+10n}
.param before={cal_on-2n-read} after={cal_off+10n} tstop={after+read}
.csparam before={before}
.csparam after={after}
.csparam read={read}
.csparam tstop={tstop}
.csparam supply={vdd}

* RF_IN AT ITS SOURCE, NO SIGNAL, DC BLOCKED
Rrf 0 rf_x 50
Crf rf_x rf_in 10n

* TEST HELD, GAIN PINS LOW
Vtest test_src 0 {vdd}
Rtest test_src test 500
Vg1 g1_src 0 0
Rg1 g1_src gain1 500
Vg0 g0_src 0 0
Rg0 g0_src gain0 500

* RESET RELEASED AT 5 NS
Vreset reset_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
Rreset reset_src reset_n 500

* THREE GAIN STROBES, THEN CAL AND SEVEN CALIBRATION STROBES
Vcal cal_src 0 pwl(0 0 {cal_on} 0 {cal_on+edge} {vdd} {cal_off} {vdd} {cal_off+edge} 0)
Rcal cal_src cal 500
Vstrobe strobe_src 0 pulse(0 {vdd} {first} {edge} {edge} {high-edge} {period} 10)
Rstrobe strobe_src strobe 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LO SOURCES OFF
alterparam lo_emf = 0
reset
print before after read supply > offset_test.par
save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.trim_i6) v(xdut.trim_i5) v(xdut.trim_i4) v(xdut.trim_i3)
+ v(xdut.trim_i2) v(xdut.trim_i1) v(xdut.trim_i0) v(xdut.trim_q6) v(xdut.trim_q5) v(xdut.trim_q4)
+ v(xdut.trim_q3) v(xdut.trim_q2) v(xdut.trim_q1) v(xdut.trim_q0)
tran 100p $&tstop 0 200p
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.trim_i6) v(xdut.trim_i5) v(xdut.trim_i4) v(xdut.trim_i3)
+ v(xdut.trim_i2) v(xdut.trim_i1) v(xdut.trim_i0) v(xdut.trim_q6) v(xdut.trim_q5) v(xdut.trim_q4)
+ v(xdut.trim_q3) v(xdut.trim_q2) v(xdut.trim_q1) v(xdut.trim_q0)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let ti6 = v(xdut.trim_i6)
let ti5 = v(xdut.trim_i5)
let ti4 = v(xdut.trim_i4)
let ti3 = v(xdut.trim_i3)
let ti2 = v(xdut.trim_i2)
let ti1 = v(xdut.trim_i1)
let ti0 = v(xdut.trim_i0)
let tq6 = v(xdut.trim_q6)
let tq5 = v(xdut.trim_q5)
let tq4 = v(xdut.trim_q4)
let tq3 = v(xdut.trim_q3)
let tq2 = v(xdut.trim_q2)
let tq1 = v(xdut.trim_q1)
let tq0 = v(xdut.trim_q0)
wrdata offset_test.txt vi vq ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
.endc
.end
