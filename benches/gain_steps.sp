downconverter: baseband gain range and steps, whole analog channel with the LO drivers holding
* The analog half of the top level with its own bias block, balun and LO drivers. TEST holds the switch
* gates static, as in test mode, so an AC run passes the balun signal straight through each mixer to its
* VGA. The gain code is driven at the VGA pins instead of through the sequencer, and the trim codes sit
* at mid-scale, as RESET_N leaves them. AC from RF_IN at 20 MHz in each of the four gain states, over
* the amplitude at RF_IN, for I and for Q. A sweep in state 3 records the mixer output pole, whose RC
* product is budgeted at 0.63 ns (not judged here).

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

* TEST HELD, COMPARATOR CLOCK LOW
Vtest test_src 0 {vdd}
Rtest test_src test 500
Vclk clk_src 0 0
Rclk clk_src clk 500

* GAIN CODE
Vg1 g1_src 0 0
Rg1 g1_src code1 500
Vg0 g0_src 0 0
Rg0 g0_src code0 500

* TRIM CODES AT MID-SCALE
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rti6 high_src ti6 500
Rti5 low_src ti5 500
Rti4 low_src ti4 500
Rti3 low_src ti3 500
Rti2 low_src ti2 500
Rti1 low_src ti1 500
Rti0 low_src ti0 500
Rtq6 high_src tq6 500
Rtq5 low_src tq5 500
Rtq4 low_src tq4 500
Rtq3 low_src tq3 500
Rtq2 low_src tq2 500
Rtq1 low_src tq1 500
Rtq0 low_src tq0 500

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
echo "state gain_i_db gain_q_db" > gain_steps.txt
foreach code 0 1 2 3
  let g1 = supply * ($code gt 1)
  let g0 = supply * ($code - 2 * ($code gt 1))
  alter vg1 dc = $&g1
  alter vg0 dc = $&g0
  ac lin 1 20e6 20e6
  let gi = db((v(i_p) - v(i_n)) / v(rf_in))
  let gq = db((v(q_p) - v(q_n)) / v(rf_in))
  echo "$code $&gi $&gq" >> gain_steps.txt
end
ac dec 50 10e6 2e9
let mixer_db = db(v(xdut.mix_i_p) - v(xdut.mix_i_n))
set wr_singlescale
set wr_vecnames
wrdata mixer_pole.txt mixer_db
.endc
.end
