* The analog channel in its fixture, for the RF benches. The logic holds its outputs still while they run,
* so sources through 500 ohm stand in for it: GAIN1 and GAIN0 drive the gain code, STROBE clocks the
* comparators, and both trim codes sit at mid-scale. The logic at transistor level is in top.inc.

.include $ROOT/benches/fixture.inc

* TRIM CODES AT MID-SCALE
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Rti6 trim_high ti6 500
Rti5 trim_low ti5 500
Rti4 trim_low ti4 500
Rti3 trim_low ti3 500
Rti2 trim_low ti2 500
Rti1 trim_low ti1 500
Rti0 trim_low ti0 500
Rtq6 trim_high tq6 500
Rtq5 trim_low tq5 500
Rtq4 trim_low tq4 500
Rtq3 trim_low tq3 500
Rtq2 trim_low tq2 500
Rtq1 trim_low tq1 500
Rtq0 trim_low tq0 500

* RESET_N at VDD: the comparators' power-up clear is released, and nothing here reads them
xdut rf_in lo_p lo_n ibias test gain1 gain0 ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ strobe vdd comp_i comp_q i_p i_n q_p q_n vdd 0 channel
