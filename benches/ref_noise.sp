Reference path noise at its rising switching point
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

.csparam vdd_level={vdd}

* stage 0 sweeps the pin up to the trip; stage 1 reads the noise at pin_level
.param stage=0 pin_level=0
.include run.spice
.csparam stage={stage}
.csparam pin_level={pin_level}

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* Reference pin into ref_buf and the logic's clock root
* The detector is left out: its latch would make the operating point bistable a
* second time, and it sits three stages behind the node read here.
Vpin pins 0 dc {pin_level} ac 1
Rpin pins pin 100
Xref pin ref_det ref_clk vdd 0 ref_buf
Xwd ref_det 0 cparasitic c=10f ; the detector pin's gates and route
Xtree tree ref_clk vsrc 0 sg13g2_buf_4 ; stands in for the root of the logic's clock tree
Xwtree tree 0 cparasitic c=100f ; first level of the clock tree

.control
set noaskquit
let half = vdd_level / 2

* Sweep the pin up from 0 V, which keeps the stage on the branch that a rising edge crosses
if stage = 0
  dc vpin 0 $&vdd_level 0.05m
  wrdata ref_trip.txt v(xref.sa) v(xref.p1) v(xref.n1) v(xref.rb) v(xref.mid) v(ref_det) v(ref_clk) v(tree)
  let pin_trip = -1
  meas dc pin_trip when v(xref.sa)=$&half fall=1
  if pin_trip < 0
    echo error: the restoring stage has no threshold
    quit 1
  end
  echo pin_trip_v = $&pin_trip
  quit 0
end

* Read the operating point, which the node sets hold on the rising branch
op
let sa_op = v(xref.sa)
echo pin_sa_op_v = $&sa_op
destroy all

* Integrate the stage's output noise from the jitter band's lower edge past its last pole
noise v(xref.sa) vpin dec 20 1e4 1e12
let out_mv = onoise_total * 1000
echo pin_noise_out_mv = $&out_mv
setplot previous
let gain_low = onoise_spectrum[0] / inoise_spectrum[0]
echo pin_gain_low = $&gain_low
wrdata ref_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
