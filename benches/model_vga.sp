downconverter model fit: one VGA with its bias, gain per state, output resistance and DC transfer
* The input comes from 340 ohm a side, the mixer's load resistance, at the mixer outputs' common mode
* from the front-end run (vga_input.inc, written by the fit). Gains are taken over the voltage at the
* VGA's own input pins.

.include vga_input.inc
.csparam supply={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 100u
Rbias ibias 0 1meg
xbias ibias 0 0 0 ib_vga 0 0 0 vdd 0 bias

* INPUT, DIFFERENTIAL ABOUT THE MIXER COMMON MODE
Vcm cm 0 {vcm_in}
Vdp dp cm dc 0 ac 0.5
Edn dn cm cm dp 1
Rsp dp in_p 340
Rsn dn in_n 340

* GAIN CODE
Vg1 g1_src 0 {vdd}
Rg1 g1_src g1 500
Vg0 g0_src 0 {vdd}
Rg0 g0_src g0 500

xvga in_p in_n out_p out_n g1 g0 ib_vga vdd 0 vga

* OUTPUT LOAD
Rload out_p out_n 100
Cload_p out_p 0 1p
Cload_n out_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OUTPUT COMMON MODE, STATE 3
op
let vcm_out = (v(out_p) + v(out_n)) / 2
print vcm_out > vga.par

* GAIN PER STATE, LOADED
foreach code 0 1 2 3
  let g1 = supply * ($code gt 1)
  let g0 = supply * ($code - 2 * ($code gt 1))
  alter vg1 dc = $&g1
  alter vg0 dc = $&g0
  ac lin 50 10e6 500e6
  let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata vga_ac_{$code}.txt gain_re gain_im
  destroy all
end

* OPEN-CIRCUIT GAIN, STATE 3
alter rload r = 1e9
ac lin 1 20e6 20e6
let open = mag((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
print open >> vga.par
alter rload r = 100

* DC TRANSFER, STATE 3, LOADED
dc vdp -0.3 0.3 2m
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
wrdata vga_dc.txt vin vout
.endc
.end
