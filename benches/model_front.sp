downconverter model fit: balun, LO and mixers loaded by the VGAs, read at the mixer outputs
* The bandwidth bench's 34 tones at -58 dBm, state 3, TEST released at t = 0, 40 ns of settling and a
* 100 ns window. RF_IN and both mixer outputs are kept.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 prf_dbm=-58
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=40n window=100n
.csparam flo={flo}
.csparam emf={emf}
.csparam settle={settle}
.csparam tstop={settle+window}

* RF TONES, DC BLOCKED
.include $ROOT/benches/bandwidth_tones.inc

* STATE 3, TEST RELEASED AT 0
Vg1 g1_src 0 {vdd}
Rg1 g1_src gain1 500
Vg0 g0_src 0 {vdd}
Rg0 g0_src gain0 500
Vtest test_src 0 pwl(0 {vdd} 100p 0)
Rtest test_src test 500

* COMPARATOR CLOCK LOW
Vstrobe strobe_src 0 0
Rstrobe strobe_src strobe 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(xdut.mix_i_p) v(xdut.mix_i_n) v(xdut.mix_q_p) v(xdut.mix_q_n)
tran 10p $&tstop 0 20p
linearize v(rf_in) v(xdut.mix_i_p) v(xdut.mix_i_n) v(xdut.mix_q_p) v(xdut.mix_q_n)
let vrf = v(rf_in)
let vmi = v(xdut.mix_i_p) - v(xdut.mix_i_n)
let vmq = v(xdut.mix_q_p) - v(xdut.mix_q_n)
let cm = (v(xdut.mix_i_p) + v(xdut.mix_i_n) + v(xdut.mix_q_p) + v(xdut.mix_q_n)) / 4
wrdata front.txt vrf vmi vmq cm
print flo emf settle > front.par
echo "upper 20 50 80 110 140 170 200 230 260 290 320 350 380 410 440 470 500" > front.tones
echo "lower 10 40 70 100 130 160 190 220 250 280 310 340 370 400 430 460 490" >> front.tones
.endc
.end
