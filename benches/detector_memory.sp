* Detector decision memory
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

* span_ps: half-width of the first skew bracket (ps)
* halvings: bisection steps after the bracket check
* ref_edge_ps: ramp of the reference source, 0 to 100 % (ps)
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam halvings={halvings}
.csparam ref_edge_ps={ref_edge_ps}

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* reference through its 100 ohm source impedance
Vref refs 0 PULSE(0 {vdd} 1.5n {ref_edge_ps*1p} {ref_edge_ps*1p} {4n-ref_edge_ps*1p} 8n)
Rref refs ref 100

* div through div8's output stage and route, edges placed per trial
Vdiv divs 0 PULSE(0 {vdd} 0.5n 30p 30p 3.97n 8.8n)
Rdiv divs divd 200
Xq s3 divd vsrc 0 sg13g2_buf_1 ; stands in for the last Johnson flip-flop's output
Xws3 s3 0 cparasitic c=1.5f
Xbuf div s3 vsrc 0 sg13g2_buf_2 ; div8's output buffer
Xwdiv div 0 cparasitic c=20f ; div8's route to the detector

* device under test and its load
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin
Xwe early 0 cparasitic c=3f

.option method=trap
.control
set noaskquit
let half = vdd_level / 2
let ramp = ref_edge_ps * 1e-12
let thresholds = vector(2) * 0

* read the delay from the div source to the pin
tran 5p 1.5n 0 5p
let source_lag = -1
meas tran source_lag trig v(divs) val=$&half rise=1 targ v(div) val=$&half rise=1
if source_lag < 0
  echo "error: the div source delay measure failed"
  quit 1
end
set div_lag = "$&source_lag"
destroy all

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

*   place the div pin edges 800 ps off the first ref edge and at the skew from the second
    if $preset = 1
      let first = 0.7e-9 + ramp / 2
    else
      let first = 2.3e-9 + ramp / 2
    end
    let start = first - 15e-12 - $div_lag
    let period = 9.5e-9 + ramp / 2 + $skew * 1e-12 - first
    alter @vdiv[pulse] = [ 0 $&vdd_level $&start 30p 30p 3.97n $&period ]
    tran 3p 10.6n 0 3p

*   check the preset and read the trial decision
    let tr = -1
    let td = -1
    let before = -100
    let decision = -100
    meas tran tr when v(ref)=$&half rise=2
    meas tran td when v(div)=$&half rise=2
    meas tran before find v(early) at=9.45n
    meas tran decision find v(early) at=10.55n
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
