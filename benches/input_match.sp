downconverter: input return loss over 2.40 to 2.50 GHz
* AC at RF_IN with the LO held static (TEST high) and the highest gain state. The reference plane is
* the 50 ohm source's terminal ahead of the DC block. A second sweep records the balun's response,
* loaded by both mixers, from the matched pin to its differential output: gain at 2.47 GHz, output
* pole and tilt over LO +/- 380 MHz (not judged here).

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* STATE 3, TEST HELD
Vg1 g1_src 0 {vdd}
Rg1 g1_src gain1 500
Vg0 g0_src 0 {vdd}
Rg0 g0_src gain0 500
Vtest test_src 0 {vdd}
Rtest test_src test 500

* COMPARATOR CLOCK LOW
Vstrobe strobe_src 0 0
Rstrobe strobe_src strobe 500

.control
set num_threads=1
ac lin 11 2.40e9 2.50e9
let gamma_re = real(2 * v(rf_x) - 1)
let gamma_im = imag(2 * v(rf_x) - 1)
set wr_singlescale
set wr_vecnames
wrdata input_match.txt gamma_re gamma_im
ac dec 100 10e6 20e9
let balun = (v(xdut.bal_p) - v(xdut.bal_n)) / 0.5
let balun_db = db(balun)
wrdata balun.txt balun_db
.endc
.end
