* Detector delay, kickback and settled state
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include detector_circuit.sp

* span_ps: half-width of the skew bracket of the search (ps)
* ref_edge_ps: ramp of the reference source, 0 to 100 % (ps)
* ref_edge_fast_ps, ref_edge_slow_ps: ramps of the edge-range runs (ps)
* edge_range: 1 to settle for the fast and slow reference edges too
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam ref_edge_ps={ref_edge_ps}
.csparam ref_edge_fast_ps={ref_edge_fast_ps}
.csparam ref_edge_slow_ps={ref_edge_slow_ps}
.csparam edge_range={edge_range}

* start with early low
.ic v(xdut.sq)=0 v(xdut.sqb)={vdd}

.control
set noaskquit
set filetype=ascii
let half = vdd_level / 2
let low = vdd_level / 10
let high = vdd_level * 9 / 10

* run one early and one late cycle, 8 ns apart
tran 5p 14n 0 20p
let rise1 = -1
let fall1 = -1
meas tran ref1 when v(ref)=$&half rise=1
meas tran ref2 when v(ref)=$&half rise=2
meas tran rise1 when v(early)=$&half rise=1
meas tran fall1 when v(early)=$&half fall=1
meas tran early_c1 find v(early) at=8.9n
meas tran early_c2 find v(early) at=13.9n
if early_c1 < half
  echo "error: early low after div led by 800 ps"
  quit 1
end
if early_c2 > half
  echo "error: early high after div lagged by 800 ps"
  quit 1
end
if rise1 < 0 or fall1 < 0
  echo "error: early did not change"
  quit 1
end
let t_early_rise_ps = (rise1 - ref1) * 1e12
let t_early_fall_ps = (fall1 - ref2) * 1e12
let t_early_ps = max(t_early_rise_ps, t_early_fall_ps)
echo "t_early_rise_ps = $&t_early_rise_ps"
echo "t_early_fall_ps = $&t_early_fall_ps"
echo "t_early_ps = $&t_early_ps"

* read the pin edges and the delay of the div stand-in
let source_lag = -1
let div_10 = -1
let div_90 = -1
let ref_10 = -1
let ref_90 = -1
meas tran source_lag trig v(divs) val=$&half rise=1 targ v(div) val=$&half rise=1
meas tran div_10 when v(div)=$&low rise=1
meas tran div_90 when v(div)=$&high rise=1
meas tran ref_10 when v(ref)=$&low rise=1
meas tran ref_90 when v(ref)=$&high rise=1
if source_lag < 0 or div_10 < 0 or div_90 < 0 or ref_10 < 0 or ref_90 < 0
  echo "error: a pin edge measure failed"
  quit 1
end
let div_edge_ps = (div_90 - div_10) * 1e12
let ref_pin_edge_ps = (ref_90 - ref_10) * 1e12
set div_lag = "$&source_lag"
echo "div_edge_ps = $&div_edge_ps"
echo "ref_pin_edge_ps = $&ref_pin_edge_ps"

* take the pin capacitance from the charge of one rising edge
meas tran q_ref integ i(vref) from=0.9n to=1.6n
meas tran q_div integ i(vpin) from=0.05n to=0.8n
let c_ref_ff = abs(q_ref) / vdd_level * 1e15
let c_div_ff = abs(q_div) / vdd_level * 1e15
echo "c_ref_ff = $&c_ref_ff"
echo "c_div_ff = $&c_div_ff"

* average detector current over one ref period
meas tran idet avg i(vdd) from=1n to=9n
let i_vdd_ua = -idet * 1e6
echo "i_vdd_ua = $&i_vdd_ua"

* measure kickback on the pins and the sampler inputs at the ref edges
meas tran pin_high_rise min v(div) from=0.9n to=2n
meas tran pin_high_fall min v(div) from=12.9n to=13.6n
meas tran pin_low_fall max v(div) from=4.9n to=6n
meas tran pin_low_rise max v(div) from=8.9n to=9.7n
let kickback_div_mv = 1000 * max(vdd_level - min(pin_high_rise, pin_high_fall), max(pin_low_fall, pin_low_rise))
echo "kickback_div_mv = $&kickback_div_mv"
meas tran dp_high_min min v(xdut.dp) from=0.9n to=2n
meas tran dp_high_max max v(xdut.dp) from=0.9n to=2n
meas tran dn_low_min min v(xdut.dn) from=0.9n to=2n
meas tran dn_low_max max v(xdut.dn) from=0.9n to=2n
meas tran dp_low_min min v(xdut.dp) from=8.9n to=9.7n
meas tran dp_low_max max v(xdut.dp) from=8.9n to=9.7n
meas tran dn_high_min min v(xdut.dn) from=8.9n to=9.7n
meas tran dn_high_max max v(xdut.dn) from=8.9n to=9.7n
let kick_high = max(vdd_level - min(dp_high_min, dn_high_min), max(dp_high_max, dn_high_max) - vdd_level)
let kick_low = max(max(dn_low_max, dp_low_max), -min(dn_low_min, dp_low_min))
let kickback_sampler_mv = 1000 * max(kick_high, kick_low)
echo "kickback_sampler_mv = $&kickback_sampler_mv"
destroy all

* stop the settling run before the earliest div edge of the search
let div_lag_ps = $div_lag * 1e12
let restart_ps = floor(4600 - div_lag_ps - span_ps - 100)
echo "div_lag_ps = $&div_lag_ps"
echo "restart_ps = $&restart_ps"
let restart = restart_ps * 1e-12

* list the reference edges, the nominal first
let edges = vector(3)
let edges[0] = ref_edge_ps
let edges[1] = ref_edge_fast_ps
let edges[2] = ref_edge_slow_ps
if edge_range = 0
  let edge_count = 1
else
  let edge_count = 3
end
set edge_count = "$&edge_count"

* settle after the falling pin edges, one run a reference edge
* Both pins start high and fall 4 ns before the trial edge, as in lock. A trial from
* a settled low state read 1.4 to 2.2 ps away from the periodic offset. The search
* restarts every trial from the state written here.
set case = 0
while $case < $edge_count
  let ramp = edges[$case] * 1e-12
  let ref_width = 4e-9 - ramp
  let tdiv = 0.6e-9 + ramp / 2 - 15e-12 - $div_lag
  alter @vdiv[pulse] = [ $&vdd_level 0 $&tdiv 30p 30p 3.97n 8n ]
  alter @vref[pulse] = [ $&vdd_level 0 0.6n $&ramp $&ramp $&ref_width 8n ]
  tran 5p $&restart 0 20p
  write settled{$case}.raw
  echo "edge $case settled at $&restart_ps ps"
  destroy all
  let next = $case + 1
  set case = "$&next"
end
quit 0
.endc
.end
