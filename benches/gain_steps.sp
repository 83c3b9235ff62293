downconverter: baseband gain range and steps, mixer with a static LO into the VGA and its loads
* The RF inputs are driven differentially from 150 ohm per side, as from the balun, and the LO gates are
* held as in test mode. AC at 20 MHz in each of the four gain states. A sweep in state 3 records the
* mixer output pole, whose RC product is budgeted at 0.63 ns (not judged here).

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibm 0 ib_mix 400u
Ibv 0 ib_vga 100u

* RF DRIVE, 150 OHM PER SIDE AT THE BALUN'S OUTPUT LEVEL
Vbal bal_cm 0 {vdd-0.38}
Vrfp rfp_src bal_cm dc 0 ac 0.5
Vrfn rfn_src bal_cm dc 0 ac 0.5 180
Rrfp rfp_src rf_p 150
Rrfn rfn_src rf_n 150

* STATIC LO, AS THE TEST HOLDS DRIVE IT
Vlop lop_src 0 {vdd}
Rlop lop_src lo_p 200
Vlon lon_src 0 0
Rlon lon_src lo_n 200

* GAIN CODE
Vg1 g1_src 0 0
Rg1 g1_src gain1 500
Vg0 g0_src 0 0
Rg0 g0_src gain0 500

xmix rf_p rf_n lo_p lo_n mix_p mix_n ib_mix vdd 0 mixer
xvga mix_p mix_n out_p out_n gain1 gain0 ib_vga vdd 0 vga

* LOADS
Rload out_p out_n 100
Cload_p out_p 0 1p
Cload_n out_n 0 1p

.csparam supply={vdd}

.control
set num_threads=1
echo "state gain_db" > gain_steps.txt
foreach code 0 1 2 3
  let g1 = supply * ($code gt 1)
  let g0 = supply * ($code - 2 * ($code gt 1))
  alter vg1 dc = $&g1
  alter vg0 dc = $&g0
  ac lin 1 20e6 20e6
  let g = db(v(out_p) - v(out_n))
  echo "$code $&g" >> gain_steps.txt
end
ac dec 50 10e6 2e9
let mixer_db = db(v(mix_p) - v(mix_n))
set wr_singlescale
set wr_vecnames
wrdata mixer_pole.txt mixer_db
.endc
.end
