downconverter model: output 1 dB compression at the highest gain state, outputs only
* The compression bench's levels and timing. The model fit runs this deck with the fitted model in place
* of the channel, which has no inner nodes to read.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 fif=20e6 prf_dbm=-50
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=40n window=50n
.csparam flo={flo}
.csparam fif={fif}
.csparam settle={settle}
.csparam tstop={settle+window}

* RF SOURCE, DC BLOCKED
Vrf rf_src 0 sin(0 {emf} {flo+fif})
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
print flo fif settle > compression.par
echo "prf_dbm" > compression.levels
foreach level -50 -40 -35 -32 -29 -26 -23 -20 -17 -14
  alterparam prf_dbm = $level
  reset
  save v(i_p) v(i_n) v(q_p) v(q_n)
  tran 10p $&tstop 0 20p
  linearize v(i_p) v(i_n) v(q_p) v(q_n)
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  wrdata compression_{$level}.txt vi vq
  echo "$level" >> compression.levels
  destroy all
end
.endc
.end
