downconverter: conversion gain, image rejection and power at the highest gain state
* Two transients, the IF at LO + 20 MHz and then at LO - 20 MHz, -40 dBm available from 50 ohm.
* TEST is held for each operating point and released at t = 0, and one 20 MHz period is read after
* 40 ns of settling. Against 60 ns of settling and two periods (extracted lo_quadrature), the gain moved
* 0.01 dB at most at tt, ss_cold, ss_hot and ss_hot_lowrc, and the image rejection 0.1 dB, at tt and in
* the worst mismatch sample. The nominal image rejection moves most, because there the image is only a
* fraction of a percent of the wanted output.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 fif=20e6 prf_dbm=-40 side=1
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=40n window=50n
.csparam flo={flo}
.csparam fif={fif}
.csparam settle={settle}
.csparam tstop={settle+window}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 sin(0 {emf} {flo+side*fif})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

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
print flo fif settle > conversion.par

* IF ABOVE THE LO
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(vdd) i(vdd)
tran 10p $&tstop 0 20p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(vdd) i(vdd)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let pdd = -v(vdd) * i(vdd)
wrdata conversion_upper.txt vrf vi vq pdd
destroy all

* IF BELOW THE LO
alterparam side = -1
reset
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(vdd) i(vdd)
tran 10p $&tstop 0 20p
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(vdd) i(vdd)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let pdd = -v(vdd) * i(vdd)
wrdata conversion_lower.txt vrf vi vq pdd
.endc
.end
