downconverter: offset trim cell alone, comparator offset, load, low-pass, settling, decision time and current
* The trim pins IN_P and IN_N carry the mixer's loads (kit poly resistors as in the mixer, 1.85 pF a side),
* the comparator reads OUT_P and OUT_N driven through 75 ohm with 1 pF a side, CLK comes from a kit inverter
* fed through 500 ohm, the code pins through 500 ohm at code 64, and COMP drives a kit inverter and 20 fF.
* The bias block sources the reference as in the channel.
* The offset is the differential input at which the decision changes, found by bisection over single
* strobes, each read 19 ns after its edge. The strobed transient then runs at the fastest calibration strobe
* (10 ns high, 70 ns low): each decision is made 0.5 mV beyond that threshold, alternately of each sign, and
* a 32 mV step at a falling edge is read at the preamplifier input 70 ns later against its value two periods
* later, in the same phase of the strobe.
* RESET_N clears the decision latch: COMP is read at power-up and after a clear from the high state.
* Noise is .noise from the outputs to the latch inputs with the latch in reset (the outputs' own 75 ohm
* noiseless), integrated from 10 kHz to 10 GHz and divided by the preamplifier's gain at 1 MHz. The latch
* samples the preamplifier outputs, so their whole band counts; the latch's own noise during its decision
* is not in .noise.

.param vcm=1.1
.csparam supply={vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Ibias 0 ibias 100u
Rbias ibias 0 1meg
xbias ibias 0 0 0 0 0 ib_dac 0 vdd 0 bias
Vref ib_dac ib_pin 0

* MIXER LOADS ON THE TRIM PINS
Vloadp vdd load_p 0
Vloadn vdd load_n 0
XRloadp load_p in_p 0 sky130_fd_pr__res_high_po W=5.73 L=10.8 mult=1
XRloadn load_n in_n 0 sky130_fd_pr__res_high_po W=5.73 L=10.8 mult=1
Cinp in_p 0 1.85p
Cinn in_n 0 1.85p

* CHANNEL OUTPUTS
Vcm cm 0 {vcm}
Vdp op_src cm dc 0 pwl(0 0 1 0)
Vdn on_src cm dc 0 pwl(0 0 1 0)
Rop op_src out_p 75 noisy=0
Ron on_src out_n 75 noisy=0
Cop out_p 0 1p
Con out_n 0 1p
Vsensep out_p pin_p 0
Vsensen out_n pin_n 0

* STROBE
Vclk clk_src 0 dc 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clk_src clk_in 500
xclkin clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkinv_1
xclkout clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_1
Cwclk clk 0 20f

* RESET_N: low for the operating point, released at 2 ns
Vreset reset_src 0 pwl(0 0 2n 0 2.2n {vdd})
Rreset reset_src reset_n 500

* TRIM CODE 64
Vd6 d6_src 0 {vdd}
Rd6 d6_src d6 500
Vd5 d5_src 0 0
Rd5 d5_src d5 500
Vd4 d4_src 0 0
Rd4 d4_src d4 500
Vd3 d3_src 0 0
Rd3 d3_src d3 500
Vd2 d2_src 0 0
Rd2 d2_src d2 500
Vd1 d1_src 0 0
Rd1 d1_src d1 500
Vd0 d0_src 0 0
Rd0 d0_src d0 500

xdut in_p in_n pin_p pin_n clk reset_n d6 d5 d4 d3 d2 d1 d0 comp ib_pin vdd_cell 0 offset_dac

* DECISION LOAD
xload comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__clkinv_1
Cwcomp comp 0 20f

.control
set num_threads=1

* OFFSET, BY BISECTION ON THE FIRST STROBE
let low = -10m
let high = 10m
let step = 0
while step < 16
  let middle = (low + high) / 2
  let half = middle / 2
  let minus_half = -middle / 2
  alter @vdp[pwl] = [ 0 $&half 1 $&half ]
  alter @vdn[pwl] = [ 0 $&minus_half 1 $&minus_half ]
  tran 0.02n 25n
  meas tran decided find v(comp) at=24n
  if decided > supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = (low + high) / 2
if abs(threshold) > 9.9m
  echo "offset search ran into its range"
  quit 1
end
set threshold = "$&threshold"
let offset_mv = 1e3 * threshold
echo "offset_mv = $&offset_mv"

* LOAD ON AN OUTPUT, STROBE LOW AND HIGH
alter vdp dc = 0
alter vdn dc = 0
alter vdp ac = 1
set load_ff = 0
set load_100mhz_ff = 0
foreach level 0 1
  let clk_level = supply * $level
  alter vclk dc = $&clk_level
  ac lin 1 250e6 250e6
  let c250 = 1e15 * imag(i(vsensep) / v(out_p)) / (2 * pi * 250e6)
  set c250 = "$&c250"
  ac lin 1 100e6 100e6
  let c100 = 1e15 * imag(i(vsensep) / v(out_p)) / (2 * pi * 100e6)
  echo "load_clk$level = $c250 fF at 250 MHz, $&c100 fF at 100 MHz"
  if $c250 > $load_ff
    set load_ff = "$c250"
  end
  if c100 > $load_100mhz_ff
    set load_100mhz_ff = "$&c100"
  end
end
echo "load_ff = $load_ff"
echo "load_100mhz_ff = $load_100mhz_ff"

* LOW-PASS AND PREAMPLIFIER GAIN, STROBE LOW
alter vclk dc = 0
alter vdp ac = 0.5
alter vdn ac = -0.5
ac dec 50 1e6 1e9
let filtered = db((v(xdut.xp) - v(xdut.xn)) / (v(op_src) - v(on_src)))
meas ac pole_hz when filtered = -3.0103
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"
let preamp = mag((v(xdut.pp) - v(xdut.pn)) / (v(op_src) - v(on_src)))
meas ac preamp_gain find preamp at=1e6
set preamp_gain = "$&preamp_gain"

* NOISE REFERRED TO THE COMPARATOR INPUT, STROBE LOW
noise v(xdut.pp, xdut.pn) vdp dec 20 1e4 1e10
let noise_uv = 1e6 * onoise_total / $preamp_gain
echo "noise_uv = $&noise_uv"

* STROBED RUN: DECISIONS AT +-0.5 MV AROUND THE THRESHOLD, 32 MV STEP AT 240 NS
let above = ($threshold + 0.5m) / 2
let below = ($threshold - 0.5m) / 2
let step_high = ($threshold + 0.5m + 32m) / 2
alter @vdp[pwl] = [ 0 $&above 79n $&above 80n $&below 159n $&below 160n $&above 240n $&above 240.2n $&step_high ]
let above_n = -above
let below_n = -below
let step_high_n = -step_high
alter @vdn[pwl] = [ 0 $&above_n 79n $&above_n 80n $&below_n 159n $&below_n 160n $&above_n 240n $&above_n 240.2n $&step_high_n ]
alter @vclk[pulse] = [ 0 $&supply 70n 0.2n 0.2n 9.8n 80n ]
tran 0.02n 545n
let mid_supply = supply / 2
meas tran strobe_fall when v(clk) = $&mid_supply rise=2
meas tran comp_fall when v(comp) = $&mid_supply fall=1 from=110n
meas tran strobe_rise when v(clk) = $&mid_supply rise=3
meas tran comp_rise when v(comp) = $&mid_supply rise=1 from=200n
let fall_ns = 1e9 * (comp_fall - strobe_fall)
let rise_ns = 1e9 * (comp_rise - strobe_rise)
let decision_ns = fall_ns
if rise_ns > decision_ns
  let decision_ns = rise_ns
end
echo "decision_fall_ns = $&fall_ns"
echo "decision_rise_ns = $&rise_ns"
echo "decision_ns = $&decision_ns"
let comparator_input = v(xdut.xp) - v(xdut.xn)
meas tran settle_early find comparator_input at=309.9n
meas tran settle_final find comparator_input at=469.9n
let settle_error_mv = 1e3 * abs(settle_final - settle_early)
echo "settle_error_mv = $&settle_error_mv"

* STATIC CURRENT, STROBE LOW SINCE 480 NS
let cell_current = i(vloadp) + i(vloadn) + i(vref) + i(vcell)
meas tran dac_current avg cell_current from=525n to=544n
let dac_current_ua = 1e6 * dac_current
echo "dac_current_ua = $&dac_current_ua"

* POWER-UP CLEAR: COMP from the operating point with RESET_N low, then set high by one strobe 2 mV above
* the threshold, then cleared by RESET_N low again with the strobe idle
let clear_p = ($threshold + 2m) / 2
let clear_n = -clear_p
alter @vdp[pwl] = [ 0 $&clear_p 1 $&clear_p ]
alter @vdn[pwl] = [ 0 $&clear_n 1 $&clear_n ]
alter @vclk[pulse] = [ 0 $&supply 5n 0.2n 0.2n 9.8n 1u ]
alter @vreset[pwl] = [ 0 0 2n 0 2.2n $&supply 30n $&supply 30.2n 0 ]
tran 0.02n 45n
meas tran comp_power_up find v(comp) at=1.9n
meas tran comp_set find v(comp) at=29n
meas tran comp_cleared find v(comp) at=44n
if comp_set < supply / 2
  echo "the strobe before the clear left COMP low, so the clear is not tested"
  quit 1
end
let clear_mv = 1e3 * abs(comp_power_up)
if abs(comp_cleared) > abs(comp_power_up)
  let clear_mv = 1e3 * abs(comp_cleared)
end
echo "comp_power_up_v = $&comp_power_up"
echo "comp_set_v = $&comp_set"
echo "comp_cleared_v = $&comp_cleared"
echo "comp_clear_mv = $&clear_mv"
.endc
.end
