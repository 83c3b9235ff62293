downconverter: logic pins as a tester drives them, Schmitt triggers and the routed logic at transistor level
* STROBE, RESET_N and TEST come from the tester through 500 ohm with linear edges of 1 us 10-90%, CAL is
* low and the gain pins hold code 2. The operating point is solved with RESET_N low. Four strobes, each
* read 1 us after its falling edge, must step the count 1, 2, 3, 0 and leave the trim codes at mid-scale.
* During a fifth strobe TEST falls and rises again while STROBE is high: the code must read the pins (2)
* while TEST is low and the count (1) once it is back, each bit within 10% of a rail.

.param ramp=1.25u
.csparam supply={vdd}

* SOLVER
* Gear integration keeps the edges free of trapezoidal ringing. The truncation check needs trtol=1
* (default 7) to follow the step guards below.
.option klu method=gear trtol=1

* SUPPLY
Vdd vdd 0 {vdd}

* RESET RELEASED FROM 0.5 US
Vreset reset_src 0 pwl(0 0 0.5u 0 {0.5u+ramp} {vdd})
Rreset reset_src reset_n 500

* FOUR STROBES EVERY 5 US FROM 3 US, THEN A LONG FIFTH FROM 23 US
Vstrobe strobe_src 0 pwl(0 0
+ 3u 0 {3u+ramp} {vdd} 5.25u {vdd} {5.25u+ramp} 0
+ 8u 0 {8u+ramp} {vdd} 10.25u {vdd} {10.25u+ramp} 0
+ 13u 0 {13u+ramp} {vdd} 15.25u {vdd} {15.25u+ramp} 0
+ 18u 0 {18u+ramp} {vdd} 20.25u {vdd} {20.25u+ramp} 0
+ 23u 0 {23u+ramp} {vdd} 32u {vdd} {32u+ramp} 0)
Rstrobe strobe_src strobe 500

* TEST HELD, LOW FROM 25 TO 28 US
Vtest test_src 0 pwl(0 {vdd} 25u {vdd} {25u+ramp} 0 28u 0 {28u+ramp} {vdd})
Rtest test_src test 500

* CAL LOW AND GAIN PINS AT CODE 2
Vcal cal_src 0 0
Rcal cal_src cal 500
Vg1 g1_src 0 {vdd}
Rg1 g1_src gain1 500
Vg0 g0_src 0 0
Rg0 g0_src gain0 500

* COMPARATOR DECISIONS
* COMP_I and COMP_Q take opposite levels and swap every 5 us from 4.5 us, each time with STROBE high, as
* the comparators' decisions would. The trims must ignore them with CAL low.
Vcomp_i comp_i 0 pulse(0 {vdd} 4.5u 1n 1n {5u-1n} 10u)
Vcomp_q comp_q 0 pulse({vdd} 0 4.5u 1n 1n {5u-1n} 10u)

* PIN CELLS AND LOGIC
xpin_strobe strobe strobe_in vdd 0 pin_schmitt
xpin_reset reset_n reset_in vdd 0 pin_schmitt
xpin_test test test_in vdd 0 pin_schmitt
xpin_cal cal cal_in vdd 0 pin_schmitt
xseq strobe_in reset_in test_in cal_in gain1 gain0 comp_i comp_q code1 code0
+ ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0 vdd 0 gain_sequencer

* LOADS
* The gain decoders of both VGAs and the trim inputs and comparator clocks of both offset cells are
* replaced by their input capacitance. Over a full swing one input draws the charge of 14.9 fF on G1,
* 11.2 fF on G0, 6.7 fF on CLK with its wire and 1.7 fF on a trim bit, the largest over the five corners
* and the states of the other inputs. Each capacitor is that value times the inputs on its net, rounded up.
Ccode1 code1 0 30f
Ccode0 code0 0 23f
Cstrobe strobe_in 0 14f
Cti6 ti6 0 2f
Cti5 ti5 0 2f
Cti4 ti4 0 2f
Cti3 ti3 0 2f
Cti2 ti2 0 2f
Cti1 ti1 0 2f
Cti0 ti0 0 2f
Ctq6 tq6 0 2f
Ctq5 tq5 0 2f
Ctq4 tq4 0 2f
Ctq3 tq3 0 2f
Ctq2 tq2 0 2f
Ctq1 tq1 0 2f
Ctq0 tq0 0 2f

* STEP GUARDS
* A trigger snaps in under a nanosecond, halfway up its microsecond ramp. ngspice weighs the truncation
* error of each charge against the charge itself and misses the first millivolts of the snap. A step that
* swallows the snap then solves the clock tree and every latch at once, and a latch can settle in either
* state. Each source copies its trigger's distance from the nearer rail onto a capacitor of its own, whose
* charge grows from zero and makes the check shorten the step before the snap. The sources load nothing,
* and CAL never moves. 1 nF holds 10 fC, the charge floor of the check (chgtol), once a trigger is 10 uV
* off its rail.
Bguard_strobe guard_strobe 0 v=v(xpin_strobe.trig_b)*(1-v(xpin_strobe.trig_b)/{vdd})
Cguard_strobe guard_strobe 0 1n
Bguard_reset guard_reset 0 v=v(xpin_reset.trig_b)*(1-v(xpin_reset.trig_b)/{vdd})
Cguard_reset guard_reset 0 1n
Bguard_test guard_test 0 v=v(xpin_test.trig_b)*(1-v(xpin_test.trig_b)/{vdd})
Cguard_test guard_test 0 1n

.control
set num_threads=1
save v(code1) v(code0) v(ti6) v(ti5) v(ti4) v(ti3) v(ti2) v(ti1) v(ti0) v(tq6) v(tq5) v(tq4) v(tq3) v(tq2)
+ v(tq1) v(tq0)
tran 2n 34u 0 100n

let high = supply / 2
let margin = 0.1 * supply
let sequence_errors = 0

* FOUR STROBES
foreach strobe 1 2 3 4
  let sample = 3u + ($strobe - 1) * 5u + 3.5u + 1u
  meas tran code1_volts find v(code1) at=$&sample
  meas tran code0_volts find v(code0) at=$&sample
  let code_after_strobe$strobe = 2 * (code1_volts gt high) + (code0_volts gt high)
  print code_after_strobe$strobe
  if code_after_strobe$strobe ne $strobe % 4
    let sequence_errors = sequence_errors + 1
  end
  unlet code1_volts code0_volts
end

* TRIM CODES HELD AT MID-SCALE
foreach bit ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
  meas tran bit_volts find v($bit) at=22.5u
  let expected = supply * (('$bit' eq 'ti6') | ('$bit' eq 'tq6'))
  if abs(bit_volts - expected) gt margin
    let sequence_errors = sequence_errors + 1
  end
  unlet bit_volts
end
print sequence_errors

* TEST TOGGLE DURING THE FIFTH STROBE
meas tran code1_test_low_volts find v(code1) at=27.5u
meas tran code0_test_low_volts find v(code0) at=27.5u
meas tran code1_test_high_volts find v(code1) at=30.5u
meas tran code0_test_high_volts find v(code0) at=30.5u
let code_test_low = 2 * (code1_test_low_volts gt high) + (code0_test_low_volts gt high)
let code_test_high = 2 * (code1_test_high_volts gt high) + (code0_test_high_volts gt high)
print code_test_low code_test_high
let toggle_code_defined = (code_test_low eq 2) & (code_test_high eq 1)
foreach volts $&code1_test_low_volts $&code0_test_low_volts $&code1_test_high_volts $&code0_test_high_volts
  if ($volts gt margin) & ($volts lt supply - margin)
    let toggle_code_defined = 0
  end
end
print toggle_code_defined
.endc
.end
