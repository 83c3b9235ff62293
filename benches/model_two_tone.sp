downconverter model: two-tone intermodulation at the highest gain state
* Two equal tones 5 MHz apart above the LO, stepped in level with the pair at 20 and 25 MHz, then
* moved across the band at -40 dBm each. One 200 ns window holds whole periods of the 5 MHz grid. The
* sweep target runs this deck with the fitted model in place of the channel.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 f1=20e6 f2=25e6 prf_dbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=40n window=200n
.csparam flo={flo}
.csparam settle={settle}
.csparam tstop={settle+window}

* TWO TONES, DC BLOCKED
Vrf1 rf_1 0 sin(0 {emf} {flo+f1})
Vrf2 rf_2 rf_1 sin(0 {emf} {flo+f2} 0 0 37)
Rrf rf_2 rf_x 50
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

.options reltol=1e-6 abstol=1e-13 vntol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
print flo settle > two_tone.par
echo "prf_dbm f1 f2" > two_tone.runs

* LEVEL SWEEP
foreach level -50 -45 -40 -35 -30 -25 -20 -15
  alterparam prf_dbm = $level
  echo "$level 20e6 25e6" >> two_tone.runs
  reset
  save v(i_p) v(i_n)
  tran 10p $&tstop 0 10p
  linearize v(i_p) v(i_n)
  let vi = v(i_p) - v(i_n)
  wrdata two_tone_{$level}_20e6.txt vi
  destroy all
end

* PAIR ACROSS THE BAND
alterparam prf_dbm = -40
foreach f1 100e6 200e6 300e6
  let f2 = $f1 + 5e6
  alterparam f1 = $f1
  alterparam f2 = $&f2
  echo "-40 $f1 $&f2" >> two_tone.runs
  reset
  save v(i_p) v(i_n)
  tran 10p $&tstop 0 10p
  linearize v(i_p) v(i_n)
  let vi = v(i_p) - v(i_n)
  wrdata two_tone_-40_{$f1}.txt vi
  destroy all
end
.endc
.end
