downconverter: noise figure estimate at the highest gain state, from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
* from .noise runs with the LO held static (TEST high), each block read where its noise lives in RF mode.
* The mixer's RF side is read on its switch sources at the LO rather than at baseband, because its
* gate-bias resistors and 1/f noise dominate a baseband read but are shunted or moved to the LO once it
* switches. The transient releases TEST at t = 0 for the RF-mode conversion gain, settles 60 ns as the
* conversion bench does, and then runs two baseband periods. A run with the window doubled gave the same
* figures to four digits at tt.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 fbb=20e6 prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=60n window=100n
.csparam flo={flo}
.csparam fbb={fbb}
.csparam emf={emf}
.csparam settle={settle}
.csparam tstop={settle+window}
.csparam lower={flo-fbb}
.csparam upper={flo+fbb}
.csparam third={3*flo}
.csparam fifth={5*flo}
.csparam seventh={7*flo}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 dc 0 ac 1 sin(0 {emf} {flo+fbb})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* STATE 3, TEST HELD FOR .NOISE AND RELEASED AT 0 IN THE TRANSIENT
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

* BALUN OUTPUT
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&lower $&lower 1
print all > balun_lower.txt
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&upper $&upper 1
print all > balun_upper.txt
* LO harmonics for the upper end of the range
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&third $&third 1
print all > balun_third.txt
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&fifth $&fifth 1
print all > balun_fifth.txt
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&seventh $&seventh 1
print all > balun_seventh.txt
* baseband, only to separate what reaches the I output through the balun
noise v(xdut.bal_p, xdut.bal_n) vrf lin 1 $&fbb $&fbb 1
print all > balun_baseband.txt

* MIXER SWITCH SOURCES
noise v(xdut.xmixi.tail_p, xdut.xmixi.tail_n) vrf lin 1 $&lower $&lower 1
print all > tail_lower.txt
noise v(xdut.xmixi.tail_p, xdut.xmixi.tail_n) vrf lin 1 $&upper $&upper 1
print all > tail_upper.txt

* I OUTPUT
noise v(i_p, i_n) vrf lin 1 $&fbb $&fbb 1
print all > output_baseband.txt

* RF-MODE CONVERSION GAIN
save v(i_p) v(i_n)
tran 10p $&tstop 0 20p
linearize v(i_p) v(i_n)
let vi = v(i_p) - v(i_n)
set wr_singlescale
set wr_vecnames
wrdata noise_tran.txt vi
print flo fbb emf settle > noise.par
.endc
.end
