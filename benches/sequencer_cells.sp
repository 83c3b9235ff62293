downconverter: gain sequencer on its synthesised cells at transistor level, strobes and a TEST toggle
* The operating point is solved with RESET_N low, which clears both flip-flops. RESET_N is released at
* 5 ns and STROBE rises every 40 ns from 10 ns, high for 20 ns. The code is read 15 ns after each of the
* first four rising edges. During the fifth strobe TEST falls at 175 ns and rises again at 182 ns, so the
* outputs swap from the count (1) to the pins (GAIN = 2) and back while STROBE is high.
* Every input is driven through 500 ohm with 200 ps edges. The outputs drive the gain decoders of both
* VGAs, whose inputs sit at the mixer output level (VDD less 0.38 V).

.include $ROOT/build/seq/gain_sequencer.spice

.param edge=200p
.csparam supply={vdd}

* SUPPLY AND VGA BIAS
Vdd vdd 0 {vdd}
Vcm in_cm 0 {vdd-0.38}
Ibvi 0 ib_vgai 100u
Ibvq 0 ib_vgaq 100u

* RESET RELEASED AT 5 NS
Vreset reset_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
Rreset reset_src reset_n 500

* FIVE STROBES
Vstrobe strobe_src 0 pulse(0 {vdd} 10n {edge} {edge} {20n-edge} 40n 5)
Rstrobe strobe_src strobe 500

* TEST HELD HIGH, LOW FROM 175 TO 182 NS
Vtest test_src 0 pwl(0 {vdd} 175n {vdd} {175n+edge} 0 182n 0 {182n+edge} {vdd})
Rtest test_src test 500

* GAIN PINS AT CODE 2
Vg1 g1_src 0 {vdd}
Rg1 g1_src gain1 500
Vg0 g0_src 0 0
Rg0 g0_src gain0 500

xseq strobe reset_n test gain1 gain0 code1 code0 vdd 0 gain_sequencer

* LOADS
xvgai in_cm in_cm out_ip out_in code1 code0 ib_vgai vdd 0 vga
xvgaq in_cm in_cm out_qp out_qn code1 code0 ib_vgaq vdd 0 vga

.control
set num_threads=1
save v(code1) v(code0)
tran 10p 210n 0 50p

* CODES AFTER EACH STROBE
let high = supply / 2
foreach strobe 1 2 3 4
  let sample = 10n + ($strobe - 1) * 40n + 15n
  meas tran code1_volts find v(code1) at=$&sample
  meas tran code0_volts find v(code0) at=$&sample
  let code_after_strobe$strobe = 2 * (code1_volts gt high) + (code0_volts gt high)
  print code_after_strobe$strobe
  unlet code1_volts code0_volts
end

* TEST TOGGLE DURING THE FIFTH STROBE
* Both reads must find each output within 10% of a rail.
meas tran code1_test_low_volts find v(code1) at=181n
meas tran code0_test_low_volts find v(code0) at=181n
meas tran code1_test_high_volts find v(code1) at=189n
meas tran code0_test_high_volts find v(code0) at=189n
let code_test_low = 2 * (code1_test_low_volts gt high) + (code0_test_low_volts gt high)
let code_test_high = 2 * (code1_test_high_volts gt high) + (code0_test_high_volts gt high)
print code_test_low code_test_high
let margin = 0.1 * supply
let toggle_code_defined = 1
foreach volts $&code1_test_low_volts $&code0_test_low_volts $&code1_test_high_volts $&code0_test_high_volts
  if ($volts gt margin) & ($volts lt supply - margin)
    let toggle_code_defined = 0
  end
end
print toggle_code_defined
.endc
.end
