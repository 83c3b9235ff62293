downconverter: 20 MHz injection into the balun bias filter, static LO against switching LO
* A tone is injected through 100 kohm and 10 pF into the node of the balun's bias filter (sink_g), whose
* noise dominates a static-LO .noise read at baseband. The AC run holds TEST and gives the static gain
* from the injection to the I output. Two transients release TEST at t = 0 with the injection in
* opposite phases, so that half their difference holds only what the injection drives through the
* switching mixer. The RF input is terminated in 50 ohm and carries no signal.
* The schematic is symmetric, so the switched residual is tiny and the transient's own error sets it.
* At the default reltol it reads about 75 dB, and reltol is tightened to 1e-4 to push that floor down.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 finj=20e6 ainj=0.1
.option reltol=1e-4
.param settle=60n window=100n
.csparam finj={finj}
.csparam ainj={ainj}
.csparam settle={settle}
.csparam tstop={settle+window}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 dc 0
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* INJECTION
Vinj inj_src 0 dc 0 ac 1 sin(0 {ainj} {finj})
Rinj inj_src inj_x 100k
Cinj inj_x xdut.xbalun.sink_g 10p

* STATE 3, TEST HELD FOR THE AC RUN AND RELEASED AT 0 IN THE TRANSIENTS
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

* STATIC LO
ac lin 1 $&finj $&finj
let static_gain = mag(v(i_p) - v(i_n))
print finj ainj settle > injection.par
print static_gain >> injection.par

* SWITCHING LO
save v(i_p) v(i_n)
tran 10p $&tstop 0 20p
linearize v(i_p) v(i_n)
let vi = v(i_p) - v(i_n)
wrdata injection_positive.txt vi

let opposite = -ainj
alterparam ainj=$&opposite
reset
tran 10p $&tstop 0 20p
linearize v(i_p) v(i_n)
let vi = v(i_p) - v(i_n)
wrdata injection_negative.txt vi
.endc
.end
