downconverter: baseband -3 dB bandwidth at the highest gain state, each sideband
* Seventeen tones above the LO (20 to 500 MHz away) and seventeen below (10 to 490 MHz away), all on a
* 10 MHz grid, so one 100 ns window holds whole periods of every tone and the two sidebands never share
* a baseband frequency. -58 dBm each with spread phases keeps the sum far from compression.
* TEST is released at t = 0 and the baseband settles within 40 ns. Each tone's output is taken over its
* own amplitude at RF_IN, so the input match does not tilt the response.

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
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p $&tstop 0 20p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
set wr_singlescale
set wr_vecnames
wrdata bandwidth.txt vrf vi vq
print flo emf settle > bandwidth.par
echo "upper 20 50 80 110 140 170 200 230 260 290 320 350 380 410 440 470 500" > bandwidth.tones
echo "lower 10 40 70 100 130 160 190 220 250 280 310 340 370 400 430 460 490" >> bandwidth.tones
.endc
.end
