downconverter: Schmitt-trigger logic input driven by a slow tester edge

* A full-swing ramp of 1.25 us is the tester's 1 us from 10% to 90%.
.param ramp=1.25u
.param rise_start=200n
.param fall_start=2u
.csparam supply={vdd}
.csparam ramp_time={ramp}
.csparam rise_start={rise_start}
.csparam fall_start={fall_start}

* SUPPLIES
* The cell has its own source, so that its static current is read alone.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* TESTER EDGE
Vpin pin_src 0 pwl(0 0 {rise_start} 0 {rise_start+ramp} {vdd} {fall_start} {vdd} {fall_start+ramp} 0 3.8u 0)
Rpin pin_src in 500

xdut in out vdd 0 pin_schmitt

* LOADS
* One kit clock inverter for the logic, and 200 fF for two comparator clocks and 300 um of wire
xlogic out 0 0 vdd_logic vdd_logic logic_y sky130_fd_sc_hd__clkinv_1
Cclocks out 0 200f

.control
set num_threads=1
save v(in) v(out) i(vdd) i(vpin)
tran 0.1n 3.8u 0 20p

let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* THRESHOLDS
* A failed meas keeps the value it had, so each starts at -1 and is read only if it moved.
let t_rise = -1
let t_fall = -1
let rise_threshold_v = -1
let fall_threshold_v = -1
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1
if t_rise gt 0
  meas tran rise_threshold_v find v(in) at=$&t_rise
end
if t_fall gt 0
  meas tran fall_threshold_v find v(in) at=$&t_fall
end

* OUTPUT EDGES
let out_rise = -1
let out_fall = -1
meas tran out_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran out_fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1

* CROSSINGS OF VDD/2
let above = v(out) gt half
let points = length(above)
let after = above[1, points - 1]
let before = above[0, points - 2]
let changes = abs(after - before)
let transitions = mean(changes) * length(changes)

* STATIC CURRENT
* Read on the settled flats before each ramp, with the input at a rail.
let idd_low = 1
let idd_high = 1
let flat_low_start = rise_start - 100n
let flat_high_start = fall_start - 100n
meas tran idd_low avg i(vdd) from=$&flat_low_start to=$&rise_start
meas tran idd_high avg i(vdd) from=$&flat_high_start to=$&fall_start

* INPUT CAPACITANCE
* Pin current over 10% to 40% of the rising ramp, which leaves out the Miller charge at the threshold.
let cap_start = rise_start + 0.1 * ramp_time
let cap_stop = rise_start + 0.4 * ramp_time
let ipin = 1
meas tran ipin avg i(vpin) from=$&cap_start to=$&cap_stop

print transitions
if (rise_threshold_v ge 0) & (fall_threshold_v ge 0)
  print rise_threshold_v fall_threshold_v
  * A chattering output makes the thresholds meaningless, so the hysteresis is then left unprinted.
  if transitions eq 2
    let hysteresis_pct = 100 * (rise_threshold_v - fall_threshold_v) / supply
    print hysteresis_pct
  end
end
if (out_rise gt 0) & (out_fall gt 0)
  let out_edge_ns = 1e9 * max(out_rise, out_fall)
  print out_edge_ns
end
if (idd_low lt 1) & (idd_high lt 1)
  let static_current_na = 1e9 * max(abs(idd_low), abs(idd_high))
  print static_current_na
end
if ipin lt 1
  let input_cap_ff = 1e15 * abs(ipin) * ramp_time / supply
  print input_cap_ff
end
.endc
.end
