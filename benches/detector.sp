* Detector offset, delay and kickback
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

* span_ps: half-width of the first skew bracket (ps)
* halvings: bisection steps after the bracket check
.csparam vdd_level={vdd}
.csparam span_ps={span_ps}
.csparam halvings={halvings}

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* ref and div sources, 200 ohm and 30 ps edges
* A div period of 9.6 ns leads the first ref edge by 800 ps and lags the second by 800 ps.
Vref refs 0 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rref refs ref 200
Vdiv divs 0 PULSE(0 {vdd} 0.2n 30p 30p 3.97n 9.6n)
Rdiv divs div 200

* device under test and its load
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin, larger
Xwe early 0 cparasitic c=10f

* start with early low
.ic v(xdut.sq)=0 v(xdut.sqb)={vdd}

.option method=trap
.control
set noaskquit
let half = vdd_level / 2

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

* average detector current over one ref period
meas tran idet avg i(vdd) from=1n to=9n
let i_vdd_ua = -idet * 1e6
echo "i_vdd_ua = $&i_vdd_ua"

* measure kickback at both ref edges with div high and low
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

* bisect the skew at which early flips, one ref edge a run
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
  let tdiv = 0.15e-9 + $skew * 1e-12
  alter @vdiv[pulse] = [ 0 $&vdd_level $&tdiv 30p 30p 3.97n 8n ]
  alter @vref[pulse] = [ 0 $&vdd_level 0.15n 30p 30p 3.97n 8n ]
  tran 3p 1.05n 0 3p
  let tr = -1
  let td = -1
  let decision = -100
  meas tran tr when v(ref)=$&half rise=1
  meas tran td when v(div)=$&half rise=1
  meas tran decision find v(early) at=1.04n
  if tr < 0 or td < 0 or decision < -50
    echo "error: a measure failed in the bisection"
    quit 1
  end
  let pin_skew = (td - tr) * 1e12
  let is_early = decision gt half
  echo "bisection step $step: skew $&pin_skew ps, early $&is_early"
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
let offset_ps = ($lo_pin + $hi_pin) / 2
let resolution_ps = $hi_pin - $lo_pin
echo "offset_ps = $&offset_ps"
echo "offset_resolution_ps = $&resolution_ps"
quit 0
.endc
.end
