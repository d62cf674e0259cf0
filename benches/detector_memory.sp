* Detector memory and edge-rate offset
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

* span_ps: half-width of the first skew bracket (ps)
* halvings: bisection steps after the bracket check
* edge_cases: edge cases run, 1 for equal edges to 4 for all
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam halvings={halvings}
.csparam edge_cases={edge_cases}

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* ref and div sources behind 200 ohm, edges set per trial
Vref refs 0 PULSE(0 {vdd} 1n 37.5p 37.5p 3.96n 8n)
Rref refs ref 200
Vdiv divs 0 PULSE(0 {vdd} 0.2n 37.5p 37.5p 3.96n 8.8n)
Rdiv divs div 200

* device under test and its load
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin
Xwe early 0 cparasitic c=3f

.option method=trap
.control
set noaskquit
let half = vdd_level / 2

* edge cases as 10-90 % times (ps), first case equal edges
let ref_edges = vector(4)
let div_edges = vector(4)
let ref_edges[0] = 30
let div_edges[0] = 30
let ref_edges[1] = 30
let div_edges[1] = 45
let ref_edges[2] = 30
let div_edges[2] = 80
let ref_edges[3] = 80
let div_edges[3] = 30
let thresholds = vector(8) * 0
let worst_slow = 0

set edge_case = 0
let case_count = edge_cases
set case_count = "$&case_count"
while $edge_case < $case_count
  let ref_ramp = ref_edges[$edge_case] / 0.8 * 1e-12
  let div_ramp = div_edges[$edge_case] / 0.8 * 1e-12
  let ref_width = 4e-9 - ref_ramp
  let div_width = 4e-9 - div_ramp
  alter @vref[pulse] = [ 0 $&vdd_level 1n $&ref_ramp $&ref_ramp $&ref_width 8n ]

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

*     place the div edges
      if $preset = 1
        let first = 0.2e-9
      else
        let first = 1.8e-9
      end
      let period = 9e-9 + $skew * 1e-12 + (ref_ramp - div_ramp) / 2 - first
      alter @vdiv[pulse] = [ 0 $&vdd_level $&first $&div_ramp $&div_ramp $&div_width $&period ]
      tran 3p 10.1n 0 3p

*     check the preset and read the trial decision
      let tr = -1
      let td = -1
      let before = -100
      let decision = -100
      meas tran tr when v(ref)=$&half rise=2
      meas tran td when v(div)=$&half rise=2
      meas tran before find v(early) at=8.95n
      meas tran decision find v(early) at=10.05n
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
    let slot = 2 * $edge_case + $preset
    let thresholds[slot] = threshold
    let ref_edge = ref_edges[$edge_case]
    let div_edge = div_edges[$edge_case]
    echo "edges $&ref_edge ps ref, $&div_edge ps div, preset $preset: threshold $&threshold ps"
    let next = $preset + 1
    set preset = "$&next"
  end
  let next = $edge_case + 1
  set edge_case = "$&next"
end

* report hysteresis and offsets, the pin skew is div minus ref
let hysteresis_ps = thresholds[1] - thresholds[0]
let offset_ps = (thresholds[0] + thresholds[1]) / 2
let threshold_from_low_ps = thresholds[0]
let threshold_from_high_ps = thresholds[1]
echo "threshold_from_low_ps = $&threshold_from_low_ps"
echo "threshold_from_high_ps = $&threshold_from_high_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "offset_ps = $&offset_ps"

* report the unequal edge cases only where they ran
if edge_cases > 3
  let offset_div45_ps = (thresholds[2] + thresholds[3]) / 2
  let offset_div80_ps = (thresholds[4] + thresholds[5]) / 2
  let offset_ref80_ps = (thresholds[6] + thresholds[7]) / 2
  let hysteresis_div45_ps = thresholds[3] - thresholds[2]
  let hysteresis_div80_ps = thresholds[5] - thresholds[4]
  let hysteresis_ref80_ps = thresholds[7] - thresholds[6]
  let offset_slow_edge_ps = offset_div45_ps
  if abs(offset_div80_ps) > abs(offset_slow_edge_ps)
    let offset_slow_edge_ps = offset_div80_ps
  end
  if abs(offset_ref80_ps) > abs(offset_slow_edge_ps)
    let offset_slow_edge_ps = offset_ref80_ps
  end
  let hysteresis_worst_ps = max(max(abs(hysteresis_ps), abs(hysteresis_div45_ps)), max(abs(hysteresis_div80_ps), abs(hysteresis_ref80_ps)))
  echo "offset_div45_ps = $&offset_div45_ps"
  echo "offset_div80_ps = $&offset_div80_ps"
  echo "offset_ref80_ps = $&offset_ref80_ps"
  echo "offset_slow_edge_ps = $&offset_slow_edge_ps"
  echo "hysteresis_worst_ps = $&hysteresis_worst_ps"
end
quit 0
.endc
.end
