* Detector lags, characterisation and settled states
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include detector_circuit.sp

* span_ps: half-width of the skew bracket of the search (ps)
* edge_count: reference pin edges to settle for, edge0_ps the nominal one
* edge0_ps to edge4_ps: 10 to 90 % edges of the reference source (ps)
* characterise: 1 to measure delay, kickback, load and current at the nominal edge
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam edge_count={edge_count}
.csparam edge0_ps={edge0_ps}
.csparam edge1_ps={edge1_ps}
.csparam edge2_ps={edge2_ps}
.csparam edge3_ps={edge3_ps}
.csparam edge4_ps={edge4_ps}
.csparam characterise={characterise}

* start with early low
.ic v(xdut.sq)=0 v(xdut.sqb)={vdd}

.control
set noaskquit
set filetype=ascii
let half = vdd_level / 2
let low = vdd_level / 10
let high = vdd_level * 9 / 10
let edges = vector(5)
let edges[0] = edge0_ps
let edges[1] = edge1_ps
let edges[2] = edge2_ps
let edges[3] = edge3_ps
let edges[4] = edge4_ps
set edge_count = "$&edge_count"

set case = 0
while $case < $edge_count
* ramp the source 0 to 100 % in 1.25 times its 10 to 90 % edge
  let ramp = edges[$case] * 1.25e-12

* read both lags from one rising edge of each source
  alter @vref[pulse] = [ 0 $&vdd_level 0.1n $&ramp $&ramp 10n 20n ]
  alter @vdiv[pulse] = [ 0 $&vdd_level 0.1n 30p 30p 10n 20n ]
  let lag_stop = 1.3e-9 + ramp
  tran 5p $&lag_stop 0 5p
  let det_at = -1
  let divs_at = -1
  let div_at = -1
  meas tran det_at when v(ref_det)=$&half rise=1
  meas tran divs_at when v(divs)=$&half rise=1
  meas tran div_at when v(div_det)=$&half rise=1
  if det_at < 0 or divs_at < 0 or div_at < 0
    echo "error: a lag measure failed"
    quit 1
  end
  let ref_lag = det_at - 0.1e-9
  let div_lag = div_at - divs_at
  let ref_lag_ps = ref_lag * 1e12
  let div_lag_ps = div_lag * 1e12
  echo "ref_lag{$case}_ps = $&ref_lag_ps"
  echo "div_lag{$case}_ps = $&div_lag_ps"

* keep the lags as variables, since destroy takes the run's vectors
  set ref_lag_kept = "$&ref_lag"
  set div_lag_kept = "$&div_lag"
  destroy all
  let ref_lag = $ref_lag_kept
  let div_lag = $div_lag_kept

* measure delay, kickback, load and current with div 800 ps ahead, then behind
  if characterise = 1
    if $case = 0
      let width = 4e-9 - ramp
      let first = 1e-9 + ref_lag
      let div_start = first - 800e-12 - div_lag - 15e-12
      alter @vref[pulse] = [ 0 $&vdd_level 1n $&ramp $&ramp $&width 8n ]
      alter @vdiv[pulse] = [ 0 $&vdd_level $&div_start 30p 30p 3.97n 9.6n ]
      let stop = first + 12.2e-9
      tran 5p $&stop 0 5p
      let div1 = -1
      let det2 = -1
      let rise1 = -1
      let fall1 = -1
      meas tran div1 when v(div_det)=$&half rise=1
      meas tran det2 when v(ref_det)=$&half rise=2
      meas tran rise1 when v(early)=$&half rise=1
      meas tran fall1 when v(early)=$&half fall=1
      let check1 = first + 3.9e-9
      let check2 = first + 11.9e-9
      meas tran early_c1 find v(early) at=$&check1
      meas tran early_c2 find v(early) at=$&check2
      if div1 < 0 or det2 < 0 or rise1 < 0 or fall1 < 0
        echo "error: early did not change"
        quit 1
      end
      if early_c1 < half
        echo "error: early low after div led by 800 ps"
        quit 1
      end
      if early_c2 > half
        echo "error: early high after div lagged by 800 ps"
        quit 1
      end
*     time each decision from the first of the two pin edges, which decides it
      let t_early_rise_ps = (rise1 - div1) * 1e12
      let t_early_fall_ps = (fall1 - det2) * 1e12
      let t_early_ps = max(t_early_rise_ps, t_early_fall_ps)
      echo "t_early_rise_ps = $&t_early_rise_ps"
      echo "t_early_fall_ps = $&t_early_fall_ps"
      echo "t_early_ps = $&t_early_ps"

*     read the edges at both detector pins and at the reference pin
      let div_10 = -1
      let div_90 = -1
      let det_10 = -1
      let det_90 = -1
      let ref_10 = -1
      let ref_90 = -1
      let clk_10 = -1
      let clk_90 = -1
      meas tran div_10 when v(div_det)=$&low rise=1
      meas tran div_90 when v(div_det)=$&high rise=1
      meas tran det_10 when v(ref_det)=$&low rise=1
      meas tran det_90 when v(ref_det)=$&high rise=1
      meas tran ref_10 when v(ref)=$&low rise=1
      meas tran ref_90 when v(ref)=$&high rise=1
      meas tran clk_10 when v(ref_clk)=$&low rise=1
      meas tran clk_90 when v(ref_clk)=$&high rise=1
      if div_10 < 0 or div_90 < 0 or det_10 < 0 or det_90 < 0 or ref_10 < 0 or ref_90 < 0 or clk_10 < 0 or clk_90 < 0
        echo "error: a pin edge measure failed"
        quit 1
      end
      let div_edge_ps = (div_90 - div_10) * 1e12
      let ref_det_edge_ps = (det_90 - det_10) * 1e12
      let ref_pin_edge_ps = (ref_90 - ref_10) * 1e12
      let ref_clk_edge_ps = (clk_90 - clk_10) * 1e12
      echo "div_edge_ps = $&div_edge_ps"
      echo "ref_det_edge_ps = $&ref_det_edge_ps"
      echo "ref_pin_edge_ps = $&ref_pin_edge_ps"
      echo "ref_clk_edge_ps = $&ref_clk_edge_ps"

*     take each pin capacitance from the charge of its rising edge when it comes first
      let div_from = first - 800e-12 - 200e-12
      let div_to = first - 800e-12 + 300e-12
      let det_from = first + 8e-9 - 200e-12
      let det_to = first + 8e-9 + 300e-12
      meas tran q_ref integ i(vpinr) from=$&det_from to=$&det_to
      meas tran q_div integ i(vpind) from=$&div_from to=$&div_to
      let c_ref_ff = abs(q_ref) / vdd_level * 1e15
      let c_div_ff = abs(q_div) / vdd_level * 1e15
      echo "c_ref_ff = $&c_ref_ff"
      echo "c_div_ff = $&c_div_ff"

*     average each block's current over one reference period
      let period_from = first - 1e-9
      let period_to = first + 7e-9
      meas tran idet avg i(vdd) from=$&period_from to=$&period_to
      meas tran ibuf avg i(vbuf) from=$&period_from to=$&period_to
      let i_vdd_ua = -idet * 1e6
      let i_ref_buf_ua = -ibuf * 1e6
      echo "i_vdd_ua = $&i_vdd_ua"
      echo "i_ref_buf_ua = $&i_ref_buf_ua"

*     measure kickback on each pin, settled, while the other pin switches
      let lead_from = first - 100e-12
      let lead_to = first + 1e-9
      let lag_from = first + 8e-9 - 100e-12
      let lag_to = first + 8e-9 + 700e-12
      meas tran div_high min v(div_det) from=$&lead_from to=$&lead_to
      meas tran div_low max v(div_det) from=$&lag_from to=$&lag_to
      let kickback_div_mv = 1000 * max(vdd_level - div_high, div_low)
      echo "kickback_div_mv = $&kickback_div_mv"
      let early_from = first - 900e-12
      let early_to = first - 200e-12
      let late_from = first + 8.3e-9
      let late_to = first + 9.5e-9
      meas tran ref_low max v(ref_det) from=$&early_from to=$&early_to
      meas tran ref_high min v(ref_det) from=$&late_from to=$&late_to
      let kickback_ref_mv = 1000 * max(vdd_level - ref_high, ref_low)
      echo "kickback_ref_mv = $&kickback_ref_mv"
      destroy all
    end
  end

* settle after the falling pin edges, the rising ones placed for a zero skew
* Both pins start high and fall 4 ns before the trial edge, as in lock, so the
* precharge has the time it has in lock. The search restarts every trial from the
* state written here.
  let ref_rise = 4.2e-9
  let t0 = ref_rise + ref_lag
  let div_zero = t0 - div_lag - 15e-12
  let restart = min(ref_rise, div_zero - span_ps * 1e-12) - 100e-12
  let restart_ps = floor(restart * 1e12)
  let restart = restart_ps * 1e-12
  let width = 4e-9 - ramp
  let div_fall = div_zero - 4e-9
  alter @vref[pulse] = [ $&vdd_level 0 0.2n $&ramp $&ramp $&width 8n ]
  alter @vdiv[pulse] = [ $&vdd_level 0 $&div_fall 30p 30p 3.97n 8n ]
  tran 5p $&restart 0 20p
  write settled{$case}.raw
  let ref_rise_ps = ref_rise * 1e12
  let div_zero_ps = div_zero * 1e12
  echo "restart{$case}_ps = $&restart_ps"
  echo "ref_rise{$case}_ps = $&ref_rise_ps"
  echo "div_zero{$case}_ps = $&div_zero_ps"
  destroy all
  let next = $case + 1
  set case = "$&next"
end
quit 0
.endc
.end
