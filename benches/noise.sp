downconverter: noise figure estimate at the highest gain state
* ngspice has no periodic noise analysis, so this is an estimate from .noise with the LO held static
* (TEST high): the balun and mixers pass the input straight to baseband, with no noise folding.
* Read at 20 MHz on the I output, against the 50 ohm source at the corner's temperature.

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

.control
set num_threads=1
noise v(i_p, i_n) vrf lin 1 20e6 20e6
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
echo "inoise onoise source_ohm" > noise.txt
echo "$&inoise $&onoise 50" >> noise.txt
.endc
.end
