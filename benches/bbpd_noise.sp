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

* ref and div sources, 200 ohm and 30 ps edges as in the detector bench
Vref refs 0 dc 0 ac 1 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rref refs ref 200
Vdiv divs 0 dc 0 ac 1 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rdiv divs div 200

* device under test and its load
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin, larger
Xwe early 0 cparasitic c=10f

.option method=trap
.control
set noaskquit
let half = vdd_level / 2

* slew of both pins at mid level
tran 0.5p 2n 0 0.5p
let ref_slope = deriv(v(ref))
let div_slope = deriv(v(div))
meas tran slew_ref find ref_slope when v(ref)=$&half rise=1
meas tran slew_div find div_slope when v(div)=$&half rise=1
let ref_slew_v_per_ps = slew_ref * 1e-12
let div_slew_v_per_ps = slew_div * 1e-12
echo ref_slew_v_per_ps = $&ref_slew_v_per_ps
echo div_slew_v_per_ps = $&div_slew_v_per_ps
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

* white floor of each side's input-referred noise, over the edge bandwidth
* The floor is taken because the side's gain falls within that bandwidth and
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
