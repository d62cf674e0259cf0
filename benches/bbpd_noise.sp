Detector timing noise at its switching points
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

.csparam vdd_level={vdd}

* edge_bandwidth: noise bandwidth of a 30 ps edge, 0.5 / 50 ps
.param edge_bandwidth=10e9
.include run.spice
.csparam edge_bandwidth={edge_bandwidth}

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* Loop's path: reference pin and div through their drivers into the detector
* The reference comes as in the loop decks, a 30 ps edge through 100 ohm.
Vpin pins 0 dc 0 ac 1 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rpin pins pin 100
Xref pin ref_det ref_clk vdd 0 ref_buf
Xtree tree ref_clk vsrc 0 sg13g2_buf_4 ; stands in for the root of the logic's clock tree
Xwtree tree 0 cparasitic c=100f ; first level of the clock tree
Vq qs 0 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rq qs qd 200
Xq q qd vsrc 0 sg13g2_buf_1 ; stands in for div8's last flip-flop output
Xdrive q div_det vdd 0 div8_drive
Xloop ref_det div_det early_loop vdd 0 bbpd
Xcapl capl early_loop vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin
Xwel early_loop 0 cparasitic c=10f

* Detector alone, its pins from ideal sources for its own input-referred noise
Vref refs 0 dc 0 ac 1 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rref refs ref 200
Vdiv divs 0 dc 0 ac 1 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rdiv divs div 200
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin, larger
Xwe early 0 cparasitic c=10f

.option method=trap
.control
set noaskquit
let half = vdd_level / 2

* slew of the loop's detector pins and of the reference pin at mid level
tran 0.5p 2n 0 0.5p
let ref_slope = deriv(v(ref_det))
let div_slope = deriv(v(div_det))
let pin_slope = deriv(v(pin))
let slew_ref = -1
let slew_div = -1
let slew_pin = -1
meas tran slew_ref find ref_slope when v(ref_det)=$&half rise=1
meas tran slew_div find div_slope when v(div_det)=$&half rise=1
meas tran slew_pin find pin_slope when v(pin)=$&half rise=1
if slew_ref <= 0 or slew_div <= 0 or slew_pin <= 0
  echo error: a pin edge did not rise
  quit 1
end
let ref_slew_v_per_ps = slew_ref * 1e-12
let div_slew_v_per_ps = slew_div * 1e-12
let pin_slew_v_per_ps = slew_pin * 1e-12
echo ref_slew_v_per_ps = $&ref_slew_v_per_ps
echo div_slew_v_per_ps = $&div_slew_v_per_ps
echo pin_slew_v_per_ps = $&pin_slew_v_per_ps
destroy all

* pin levels that hold each side's sense node at mid level, the other pin low
* The regeneration is left out, because the input device's gain divides its noise.
let ref_trip = -1
let div_trip = -1
dc vref 0 $&vdd_level 2m
meas dc ref_trip when v(xdut.op)=$&half
destroy all
dc vdiv 0 $&vdd_level 2m
meas dc div_trip when v(xdut.on)=$&half
destroy all
if ref_trip < 0 or div_trip < 0
  echo error: a sense node has no mid-level point
  quit 1
end
echo ref_trip_v = $&ref_trip
echo div_trip_v = $&div_trip

* white floor of each input-referred noise, over the edge bandwidth
* The floor is taken because the stage's gain falls within that bandwidth and
* the referred noise above its poles is not seen by a fast edge.
alter vref dc = ref_trip
noise v(xdut.op) vref dec 10 1e4 $&edge_bandwidth
setplot previous
let ref_floor = vecmin(inoise_spectrum)
let ref_noise_mv = ref_floor * sqrt(edge_bandwidth) * 1000
echo ref_noise_mv = $&ref_noise_mv
alter vref dc = 0
alter vdiv dc = div_trip
noise v(xdut.on) vdiv dec 10 1e4 $&edge_bandwidth
setplot previous
let div_floor = vecmin(inoise_spectrum)
let div_noise_mv = div_floor * sqrt(edge_bandwidth) * 1000
echo div_noise_mv = $&div_noise_mv
.endc
.end
