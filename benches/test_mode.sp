downconverter: test-mode gain and the sequencer's count, as the production tester runs it
* TEST is held, the LO is off and a 1 MHz tone at -52 dBm is on. RESET_N is released at 0.5 us and four
* STROBE edges step the sequencer through codes 1, 2, 3 and back to 0, with GAIN1 and GAIN0 held low. Each
* code is read over one 1 MHz period that ends 0.1 us before the next edge; the first read starts 3 us
* after the tone, once the input couplings have settled. With every edge and read 1 us later, the step
* error moved by 0.011 dB at tt and 0.0003 dB at ss_cold (schematic blocks, extracted lo_quadrature).
* The reads give the gain over the tone at RF_IN, the output offsets and the held switch-gate levels.
* The tester tone is set where state 3 is compressed by 0.05 dB or less at ff, 1.98 V, -40 C with high
* passives, the highest-gain crossing: there the state-3 test-mode gain read 0.010 dB below its -60 dBm
* value at -55 dBm, 0.041 dB at -50 dBm and 0.475 dB at -40 dBm (one run of this bench at that crossing
* with the tone swept, schematic blocks and extracted lo_quadrature, before the offset trim was added).

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/top.inc

* KLU halves the run time of this transient; it breaks only .noise, which this bench does not run
.option klu

.param flo=2.45e9 ptest_dbm=-52 ftest=1e6
.param release=0.5u s1=4.1u s2=5.6u s3=7.1u s4=8.6u
.param w0=4u w1=5.5u w2=7u w3=8.5u w4=10u
.csparam ftest={ftest}
.csparam w0={w0}
.csparam w1={w1}
.csparam w2={w2}
.csparam w3={w3}
.csparam w4={w4}

* TESTER TONE, DC BLOCKED
Vtone rf_src 0 sin(0 {sqrt(8*50*1e-3*pwr(10, ptest_dbm/10))} {ftest})
Rrf rf_src rf_x 50
Crf rf_x rf_in 10n

* GAIN PINS LOW, TEST HELD, NO CALIBRATION
Vg1 g1_src 0 0
Rg1 g1_src gain1 500
Vg0 g0_src 0 0
Rg0 g0_src gain0 500
Vtest test_src 0 {vdd}
Rtest test_src test 500
Vcal cal_src 0 0
Rcal cal_src cal 500

* TESTER RESET AND FOUR STROBES
Vreset reset_src 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Rreset reset_src reset_n 500
Vstrobe strobe_src 0 pwl(0 0 {s1} 0 {s1+200p} {vdd} {s1+100n} {vdd} {s1+100.2n} 0
+ {s2} 0 {s2+200p} {vdd} {s2+100n} {vdd} {s2+100.2n} 0
+ {s3} 0 {s3+200p} {vdd} {s3+100n} {vdd} {s3+100.2n} 0
+ {s4} 0 {s4+200p} {vdd} {s4+100n} {vdd} {s4+100.2n} 0)
Rstrobe strobe_src strobe 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LO SOURCES OFF
alterparam lo_emf = 0
reset
print ftest w0 w1 w2 w3 w4 > test_mode_test.par
save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xanalog.loi_p) v(xdut.xanalog.loi_n) v(xdut.xanalog.loq_p) v(xdut.xanalog.loq_n)
tran 1n $&w4 0 2n
linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xanalog.loi_p) v(xdut.xanalog.loi_n) v(xdut.xanalog.loq_p) v(xdut.xanalog.loq_n)
let vrf = v(rf_in)
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let loi_p = v(xdut.xanalog.loi_p)
let loi_n = v(xdut.xanalog.loi_n)
let loq_p = v(xdut.xanalog.loq_p)
let loq_n = v(xdut.xanalog.loq_n)
wrdata test_mode_test.txt vrf vi vq loi_p loi_n loq_p loq_n
.endc
.end
