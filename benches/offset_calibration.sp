downconverter: DC-offset calibration of I and Q in RF mode
* RF mode: TEST holds the LO drivers for the operating point and is released at t = 0 with the LO running
* and RF_IN at its 50 ohm source with no signal, in gain state 3. RESET_N, low for the operating point,
* sets both trim codes to mid-scale. The offset before calibration is read over the 10 ns before CAL
* rises. Seven strobes at the fastest timing that the datasheet allows (10 ns high, 70 ns low) run the
* search. CAL falls 10 ns after the seventh falling edge, the residual is read from 10 ns later, and the
* gain pins then step to states 2, 1 and 0, each read over 10 ns after 5 ns of settling.
* Every offset is a mean over 10 ns, 24.5 LO periods. In the CI run of 8047eb5 at ss_cold, with 20 ns
* reads and 10 ns of settling, the first and second halves of every read agreed within 3 uV, the LO
* ripple on the outputs was 0.15 mV peak to peak, and each state had settled 4 ns after its gain edge.
* The mismatch samples run the calibration alone, without the other states.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/top.inc

* KLU halves the run time of this transient; it breaks only .noise, which this bench does not run.
* trtol=12 in place of 7 drops most of the time points that the fastest LO edges have rejected: over the
* first 60 ns at ff_cold, 3655 time points (449 rejected) against 5954 (1755), and 269 s against 359 s
* (the deck as it was before its timing was shortened, on the CI build of 8047eb5). Whole runs of this
* deck, side by side on a shared machine: at tt 30 minutes against 40, every offset within 0.05 mV; at
* ff_cold 42 minutes against 58, the offsets apart by up to 0.30 mV (residual 0.15 against 0.45 mV); the
* codes equal at both. The integration error of the fast LO edges at ff_cold is of that size, a tenth of
* the 3 mV row, and CI has no room for the slower setting (design failures: CI past its two hours).
* trtol=20 made ff_cold slower, as did a 10 or 15 ps step, and itl4=40, abstol=1e-9 or
* vntol=1e-5 left the time points and iterations as they were. Bypass moved the test-mode bench's step
* error from 0.07 to 0.38 dB.
.option klu trtol=12

.param flo=2.45e9 edge=1n high=10n period=80n first=60n read=10n settle=5n
.param cal_on={first-8n} cal_off={first+6*period+high+10n}
.param before={cal_on-2n-read} after={cal_off+10n}
.param state2={after+read} state1={state2+settle+read} state0={state1+settle+read}
.param tstop={state0+settle+read} rf_stop={after+read}
.csparam before={before}
.csparam after={after}
.csparam read={read}
.csparam settle={settle}
.csparam state2={state2}
.csparam state1={state1}
.csparam state0={state0}
.csparam tstop={tstop}
.csparam rf_stop={rf_stop}
.csparam samples={MC_MM_SWITCH}
.csparam supply={vdd}

* RF_IN AT ITS SOURCE, NO SIGNAL, DC BLOCKED
* leak = 1 puts a -40 dBm tone at the LO frequency on RF_IN, standing in for what the board reflects.
.param leak=0
Vrf rf_src 0 sin(0 {leak*sqrt(8*50*1e-7)} {flo})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* TEST RELEASED AT 0
Vtest test_src 0 pwl(0 {vdd} 100p 0)
Rtest test_src test 500

* RESET RELEASED AT 5 NS
Vreset reset_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
Rreset reset_src reset_n 500

* STATE 3, THEN 2, 1 AND 0
Vg1 g1_src 0 pwl(0 {vdd} {state1} {vdd} {state1+edge} 0)
Rg1 g1_src gain1 500
Vg0 g0_src 0 pwl(0 {vdd} {state2} {vdd} {state2+edge} 0 {state1} 0 {state1+edge} {vdd} {state0} {vdd}
+ {state0+edge} 0)
Rg0 g0_src gain0 500

* CAL AND THE STROBES
Vcal cal_src 0 pwl(0 0 {cal_on} 0 {cal_on+edge} {vdd} {cal_off} {vdd} {cal_off+edge} 0)
Rcal cal_src cal 500
Vstrobe strobe_src 0 pulse(0 {vdd} {first} {edge} {edge} {high-edge} {period} 7)
Rstrobe strobe_src strobe 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

print before after read settle state2 state1 state0 supply samples > offset_rf.par
save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.trim_i6) v(xdut.trim_i5) v(xdut.trim_i4) v(xdut.trim_i3)
+ v(xdut.trim_i2) v(xdut.trim_i1) v(xdut.trim_i0) v(xdut.trim_q6) v(xdut.trim_q5) v(xdut.trim_q4)
+ v(xdut.trim_q3) v(xdut.trim_q2) v(xdut.trim_q1) v(xdut.trim_q0)
if samples eq 0
  tran 10p $&tstop 0 20p
else
  tran 10p $&rf_stop 0 20p
end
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
wrdata offset_rf.txt vi vq ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
.endc
.end
