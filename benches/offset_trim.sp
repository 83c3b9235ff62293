downconverter: offset trim as the channel sees it, step, range, and gain and bandwidth at full-scale trim
* The analog half of the top level with its bias block, balun and LO drivers, TEST held so that the
* mixers pass the balun signal through, state 3, and both trim codes driven through 500 ohm. Operating
* points at codes 0, 63, 64 and 127 of both channels give the output shift. The step is the shift from 63
* to 64, the range the smaller reach from the half-step middle to either end, each the worse of I and Q.
* AC from RF_IN at 20 MHz and a sweep for the -3 dB frequency compare codes 0 and 127 with code 64.

.include $ROOT/spice/downconverter.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 100u
Rbias ibias 0 1meg

* RF DRIVE FROM 50 OHM, DC BLOCKED
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* LO SOURCES AT REST
Rlop lo_p 0 50
Rlon lo_n 0 50

* TEST HELD, COMPARATOR CLOCK LOW, STATE 3
Vtest test_src 0 {vdd}
Rtest test_src test 500
Vclk clk_src 0 0
Rclk clk_src clk 500
Vg1 g1_src 0 {vdd}
Rg1 g1_src code1 500
Vg0 g0_src 0 {vdd}
Rg0 g0_src code0 500

* TRIM CODES, MOST SIGNIFICANT BIT AND THE OTHER SIX
Vmsb msb_src 0 0
Vrest rest_src 0 0
Rti6 msb_src ti6 500
Rti5 rest_src ti5 500
Rti4 rest_src ti4 500
Rti3 rest_src ti3 500
Rti2 rest_src ti2 500
Rti1 rest_src ti1 500
Rti0 rest_src ti0 500
Rtq6 msb_src tq6 500
Rtq5 rest_src tq5 500
Rtq4 rest_src tq4 500
Rtq3 rest_src tq3 500
Rtq2 rest_src tq2 500
Rtq1 rest_src tq1 500
Rtq0 rest_src tq0 500

* RESET_N at VDD: the comparators' power-up clear is released, and nothing here reads them
xdut rf_in lo_p lo_n ibias test code1 code0 ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ clk vdd comp_i comp_q i_p i_n q_p q_n vdd 0 channel

* OUTPUT LOADS
Rload_i i_p i_n 100
Cload_ip i_p 0 1p
Cload_in i_n 0 1p
Rload_q q_p q_n 100
Cload_qp q_p 0 1p
Cload_qn q_n 0 1p

.csparam supply={vdd}

.control
set num_threads=1

* OUTPUT SHIFT AT CODES 0, 63, 64 AND 127
foreach code 0 63 64 127
  let msb = supply * ($code gt 63)
  let rest = supply * ($code eq 63 or $code eq 127)
  alter vmsb dc = $&msb
  alter vrest dc = $&rest
  op
  let out_i = v(i_p) - v(i_n)
  let out_q = v(q_p) - v(q_n)
  set out_i_$code = "$&out_i"
  set out_q_$code = "$&out_q"
  echo "code $code: I $&out_i V, Q $&out_q V"
end
let step_i = abs($out_i_64 - $out_i_63)
let step_q = abs($out_q_64 - $out_q_63)
let middle_i = ($out_i_64 + $out_i_63) / 2
let middle_q = ($out_q_64 + $out_q_63) / 2
let step_mv = 1e3 * max(step_i, step_q)
let range_mv = 1e3 * min(min(abs($out_i_0 - middle_i), abs($out_i_127 - middle_i)), min(abs($out_q_0 - middle_q), abs($out_q_127 - middle_q)))
let direction_i = 1e3 * ($out_i_127 - $out_i_0)
let direction_q = 1e3 * ($out_q_127 - $out_q_0)
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "shift_127_minus_0_i_mv = $&direction_i"
echo "shift_127_minus_0_q_mv = $&direction_q"
if direction_i > 0 or direction_q > 0
  echo "a higher code moved an output up"
  quit 1
end

* GAIN AT 20 MHZ AND -3 DB FREQUENCY AT CODES 64, 0 AND 127
foreach code 64 0 127
  let msb = supply * ($code gt 63)
  let rest = supply * ($code eq 63 or $code eq 127)
  alter vmsb dc = $&msb
  alter vrest dc = $&rest
  ac dec 40 1e6 2e9
  let gain_i = db((v(i_p) - v(i_n)) / v(rf_in))
  let gain_q = db((v(q_p) - v(q_n)) / v(rf_in))
  meas ac g20_i find gain_i at=20e6
  meas ac g20_q find gain_q at=20e6
  let corner_i_db = g20_i - 3
  let corner_q_db = g20_q - 3
  meas ac bw_i when gain_i = $&corner_i_db fall=last
  meas ac bw_q when gain_q = $&corner_q_db fall=last
  set g20_i_$code = "$&g20_i"
  set g20_q_$code = "$&g20_q"
  set bw_i_$code = "$&bw_i"
  set bw_q_$code = "$&bw_q"
  echo "code $code: gain I $&g20_i dB, Q $&g20_q dB, -3 dB at I $&bw_i Hz, Q $&bw_q Hz"
end
let gain_shift_db = max(max(abs($g20_i_0 - $g20_i_64), abs($g20_i_127 - $g20_i_64)), max(abs($g20_q_0 - $g20_q_64), abs($g20_q_127 - $g20_q_64)))
let bw_shift_pct = 100 * max(max(abs($bw_i_0 / $bw_i_64 - 1), abs($bw_i_127 / $bw_i_64 - 1)), max(abs($bw_q_0 / $bw_q_64 - 1), abs($bw_q_127 / $bw_q_64 - 1)))
echo "gain_shift_db = $&gain_shift_db"
echo "bw_shift_pct = $&bw_shift_pct"
.endc
.end
