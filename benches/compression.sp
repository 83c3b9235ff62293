downconverter: output 1 dB compression at the highest gain state
* IF at LO + 20 MHz, stepped from -50 to -20 dBm available, one transient a level. TEST is released at
* t = 0 in each, the baseband settles within 40 ns, and one 20 MHz period is read. The balun and I-mixer
* outputs are kept too, to tell which stage compresses first.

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
foreach level -50 -40 -35 -32 -29 -26 -23 -20
  alterparam prf_dbm = $level
  reset
  save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.bal_p) v(xdut.bal_n) v(xdut.mix_i_p) v(xdut.mix_i_n)
  tran 10p $&tstop 0 20p
  linearize v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.bal_p) v(xdut.bal_n) v(xdut.mix_i_p) v(xdut.mix_i_n)
  let vi = v(i_p) - v(i_n)
  let vq = v(q_p) - v(q_n)
  let vbal = v(xdut.bal_p) - v(xdut.bal_n)
  let vmix = v(xdut.mix_i_p) - v(xdut.mix_i_n)
  wrdata compression_{$level}.txt vi vq vbal vmix
  echo "$level" >> compression.levels
  destroy all
end
.endc
.end
