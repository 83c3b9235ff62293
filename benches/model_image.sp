downconverter model: image rejection across the band at the highest gain state
* One tone at -40 dBm, placed above and then below the LO at each offset. The LO is the fitted model's.
* Each offset gets 40 ns of settling and one baseband period, plus 50 ps so that the period is whole.
* The sweep target runs this deck with the fitted model in place of the channel.

.include $ROOT/spice/downconverter.spice
.include $ROOT/benches/channel.inc

.param flo=2.45e9 fif=20e6 prf_dbm=-40 side=1
.param emf={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}
.param settle=40n
.csparam flo={flo}
.csparam settle={settle}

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
print flo settle > image.par
echo "fif" > image.offsets
foreach offset 10e6 50e6 100e6 150e6 200e6 250e6 300e6 380e6
  alterparam fif = $offset
  let tstop = 40e-9 + 1 / $offset + 50e-12
  foreach side 1 -1
    alterparam side = $side
    reset
    save v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
    tran 10p $&tstop 0 10p
    linearize v(rf_in) v(i_p) v(i_n) v(q_p) v(q_n)
    let vrf = v(rf_in)
    let vi = v(i_p) - v(i_n)
    let vq = v(q_p) - v(q_n)
    wrdata image_{$offset}_{$side}.txt vrf vi vq
    destroy all
  end
  echo "$offset" >> image.offsets
end
.endc
.end
