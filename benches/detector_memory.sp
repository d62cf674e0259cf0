* Detector decision memory
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include detector_circuit.sp

* span_ps: half-width of the first skew bracket (ps)
* halvings: bisection steps after the bracket check
* ref_edge_ps: 10 to 90 % edge of the reference source (ps)
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam halvings={halvings}
.csparam ref_edge_ps={ref_edge_ps}

.control
set noaskquit
let half = vdd_level / 2
let ramp = ref_edge_ps * 1.25e-12
let thresholds = vector(2) * 0

* read the lags from each source to its detector pin
let width = 4e-9 - ramp
alter @vref[pulse] = [ 0 $&vdd_level 0.1n $&ramp $&ramp 10n 20n ]
alter @vdiv[pulse] = [ 0 $&vdd_level 0.1n 30p 30p 10n 20n ]
let lag_stop = 1.3e-9 + ramp
tran 5p $&lag_stop 0 5p
let source_lag = -1
let det_at = -1
meas tran source_lag trig v(divs) val=$&half rise=1 targ v(div_det) val=$&half rise=1
meas tran det_at when v(ref_det)=$&half rise=1
if source_lag < 0 or det_at < 0
  echo "error: a lag measure failed"
  quit 1
end
set div_lag = "$&source_lag"
let ref_lag_found = det_at - 0.1e-9
set ref_lag = "$&ref_lag_found"
destroy all
alter @vref[pulse] = [ 0 $&vdd_level 1.5n $&ramp $&ramp $&width 8n ]

* preset 1: one cycle with div 800 ps ahead, then the trial cycle
* preset 0: one cycle with div 800 ps behind, then the trial cycle
set preset = 0
while $preset < 2
  set lo = "-$&span_ps"
  set hi = "$&span_ps"
  set lo_pin = 0
  set hi_pin = 0
  set step = 0
  let last = halvings + 2
  set last = "$&last"
  while $step < $last
    if $step = 0
      set skew = $lo
    else
      if $step = 1
        set skew = $hi
      else
        let middle = ($lo + $hi) / 2
        set skew = "$&middle"
      end
    end

*   place the div pin edges 800 ps off the first ref_det edge and at the skew from the second
    if $preset = 1
      let first = 0.7e-9 + $ref_lag
    else
      let first = 2.3e-9 + $ref_lag
    end
    let start = first - 15e-12 - $div_lag
    let period = 9.5e-9 + $ref_lag + $skew * 1e-12 - first
    alter @vdiv[pulse] = [ 0 $&vdd_level $&start 30p 30p 3.97n $&period ]
    tran 3p 11.6n 0 3p

*   check the preset and read the trial decision
    let tr = -1
    let td = -1
    let before = -100
    let decision = -100
    meas tran tr when v(ref_det)=$&half rise=2
    meas tran td when v(div_det)=$&half rise=2
*   read the decision 2 ns after the trial edges, as slow and cold resolves late near the threshold
    meas tran before find v(early) at=9.45n
    meas tran decision find v(early) at=11.5n
    if tr < 0 or td < 0 or before < -50 or decision < -50
      echo "error: a measure failed in the bisection"
      quit 1
    end
    let was_early = before gt half
    if was_early ne $preset
      echo "error: preset cycle did not set early to $preset"
      quit 1
    end
    let pin_skew = (td - tr) * 1e12
    let is_early = decision gt half
    if $step = 0
      if is_early = 0
        echo "error: early low with div leading by the whole span"
        quit 1
      end
      set lo_pin = "$&pin_skew"
    end
    if $step = 1
      if is_early = 1
        echo "error: early high with div lagging by the whole span"
        quit 1
      end
      set hi_pin = "$&pin_skew"
    end
    if $step > 1
      if is_early = 1
        set lo = $skew
        set lo_pin = "$&pin_skew"
      else
        set hi = $skew
        set hi_pin = "$&pin_skew"
      end
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let threshold = ($lo_pin + $hi_pin) / 2
  let thresholds[$preset] = threshold
  echo "preset $preset: threshold $&threshold ps"
  let next = $preset + 1
  set preset = "$&next"
end

* report hysteresis and offset, the pin skew is div minus ref
let hysteresis_ps = thresholds[1] - thresholds[0]
let offset_ps = (thresholds[0] + thresholds[1]) / 2
let threshold_from_low_ps = thresholds[0]
let threshold_from_high_ps = thresholds[1]
echo "threshold_from_low_ps = $&threshold_from_low_ps"
echo "threshold_from_high_ps = $&threshold_from_high_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "offset_ps = $&offset_ps"
quit 0
.endc
.end
