* Detector offset search from the settled state
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include detector_circuit.sp
.include state.spice

* span_ps: half-width of the skew bracket (ps)
* halvings: bisection steps
* edge_ps: 10 to 90 % edge of the reference source (ps)
* restart_ps: time of the settled state, the start of every trial (ps)
* ref_rise_ps: start of the reference source's rising edge (ps)
* div_zero_ps: start of the div source's rising edge for a zero skew at the pins (ps)
* t0_ps: time at which ref_det crosses half vdd (ps)
* early_start: 1 when early is high in the settled state
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam halvings={halvings}
.csparam edge_ps={edge_ps}
.csparam restart_ps={restart_ps}
.csparam ref_rise_ps={ref_rise_ps}
.csparam div_zero_ps={div_zero_ps}
.csparam t0_ps={t0_ps}
.csparam early_start={early_start}

.control
set noaskquit
let half = vdd_level / 2
let resolved = vdd_level * 9 / 10
let low = vdd_level / 10
let high = vdd_level * 9 / 10
let ramp = edge_ps * 1.25e-12
let restart = restart_ps * 1e-12

* place the trial edges and the decision on the time of the whole cycle
* The settled state is the cycle's state at restart_ps, so a trial runs from there
* to the decision 2 ns after ref_det crosses half vdd. Near the threshold at slow
* and cold the sampler takes up to 800 ps to resolve, and a decision read while it
* resolves takes the settled level, which read as a hysteresis of 1.7 to 4.8 ps.
* A trial that resolves sooner ends at its stop condition.
let ref_start = ref_rise_ps * 1e-12 - restart
let div_start = div_zero_ps * 1e-12 - restart
let decision_time = t0_ps * 1e-12 + 2e-9 - restart
let trial_stop = decision_time + 30e-12
set trial_stop = "$&trial_stop"
set decision_time = "$&decision_time"

* end a trial once early has left its settled level or can no longer leave it
* Early may start high after the falling pin edges (fast corner, 100 ps reference
* edge). The sampler output that holds early at its settled level ends a trial at
* 90 %, because the NOR latch then cannot change. Early itself is read at half, as
* at the decision time, because near the threshold at slow it rises late. Every
* condition waits for the div pin's edge, whose time the trial reads, and holds
* only before the decision time: a condition met at a trial's last point leaves a
* pause pending, which stopped the next trial at its first point.
if early_start = 0
  stop when v(early) > $&half when v(div_det) > $&half when time < $decision_time
  stop when v(xdut.sp) > $&resolved when v(div_det) > $&half when time < $decision_time
else
  stop when v(early) < $&half when v(div_det) > $&half when time < $decision_time
  stop when v(xdut.sn) > $&resolved when v(div_det) > $&half when time < $decision_time
end

* bisect the pin skew at which early flips, from the middle of the bracket
* Every trial restarts from the settled state, so the trials are independent
* and their order does not matter. An end of the bracket that no halving
* reached is tried at the end.
set lo = "-$&span_ps"
set hi = "$&span_ps"
set lo_pin = 0
set hi_pin = 0
set lo_seen = 0
set hi_seen = 0
set step = 0
let last = halvings + 2
set last = "$&last"
set halving_count = "$&halvings"
set trials = 0
while $step < $last
  set run = 0
  if $step < $halving_count
    let middle = ($lo + $hi) / 2
    set skew = "$&middle"
    set run = 1
  else
    if $step = $halving_count
      set skew = $lo
      if $lo_seen = 0
        set run = 1
      end
    else
      set skew = $hi
      if $hi_seen = 0
        set run = 1
      end
    end
  end

  if $run = 1
*   place the div source so that the skew lands at the detector pins
    let tdiv = div_start + $skew * 1e-12
    alter @vdiv[pulse] = [ 0 $&vdd_level $&tdiv 30p 30p 10n 20n ]
    alter @vref[pulse] = [ 0 $&vdd_level $&ref_start $&ramp $&ramp 10n 20n ]
    tran 3p $trial_stop 0 3p
    let tp = -1
    let tr = -1
    let td = -1
    meas tran tp when v(ref)=$&half rise=1
    meas tran tr when v(ref_det)=$&half rise=1
    meas tran td when v(div_det)=$&half rise=1
    if tp < 0 or tr < 0 or td < 0
      echo "error: a pin edge measure failed in the search"
      quit 1
    end

*   read the reference path's delay and pin edge in the first trial
    if $trials = 0
      let p10 = -1
      let p90 = -1
      meas tran p10 when v(ref)=$&low rise=1
      meas tran p90 when v(ref)=$&high rise=1
      if p10 < 0 or p90 < 0
        echo "error: the reference pin edge measure failed in the search"
        quit 1
      end
      let ref_delay_ps = (tr - tp) * 1e12
      let pin_edge_ps = (p90 - p10) * 1e12
      echo "ref_delay_ps = $&ref_delay_ps"
      echo "pin_edge_ps = $&pin_edge_ps"
    end

*   read early where the trial stopped, or at the decision time
    let final = length(time) - 1
    if time[final] < $decision_time
      let decision = v(early)[final]
    else
      let decision = -100
      meas tran decision find v(early) at=$decision_time
      if decision < -50
        echo "error: the decision measure failed in the search"
        quit 1
      end
    end
    let is_early = decision gt half
    let pin_skew = (td - tr) * 1e12
    echo "trial $trials at step $step: skew $&pin_skew ps, early $&is_early"

*   keep the bracket, checking an end tried on its own
    if $step < $halving_count
      if is_early = 1
        set lo = $skew
        set lo_pin = "$&pin_skew"
        set lo_seen = 1
      else
        set hi = $skew
        set hi_pin = "$&pin_skew"
        set hi_seen = 1
      end
    else
      if $step = $halving_count
        if is_early = 0
          echo "error: early low with div leading by the whole span"
          quit 1
        end
        set lo_pin = "$&pin_skew"
      else
        if is_early = 1
          echo "error: early high with div lagging by the whole span"
          quit 1
        end
        set hi_pin = "$&pin_skew"
      end
    end
    destroy all
    let count = $trials + 1
    set trials = "$&count"
  end
  let next = $step + 1
  set step = "$&next"
end
let offset = ($lo_pin + $hi_pin) / 2
let resolution = $hi_pin - $lo_pin
echo "offset_ps = $&offset"
echo "offset_resolution_ps = $&resolution"
echo "offset_trials = $trials"
quit 0
.endc
.end
