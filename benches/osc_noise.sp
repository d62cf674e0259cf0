Oscillator noise at the cycle's bias points
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* points: bias points over one cycle
* ta_K, tb_K, basea_K, baseb_K: node voltages at point K, from the kick transient
* f_carrier: oscillation frequency, harmonics 1 to 4 are evaluated
.param f_carrier=4e9
.include run.spice
.include codes.spice
.csparam f_carrier={f_carrier}
.csparam f_top={4*f_carrier}

* supplies
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}

* core with tank nodes and bases held at a bias point
* The coil is left out here, because its series loss at low frequency would
* appear as a large current into the held nodes that the real tank never sees.
* The bases are held through 10 H, so that above 1 kHz they follow the bias
* and the tank through their own resistors and capacitors.
Vta ta 0 dc {vdda} ac 1
Vtb tb 0 {vdda}
Vbasea heldbasea 0 1.0
Vbaseb heldbaseb 0 1.0
Lbasea heldbasea xcore.basea 10
Lbaseb heldbaseb xcore.baseb 10
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb c5 c4 vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank
Xbias vdda 0 vdd ibdiv vdda vb cgm_bias
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* half the current into the held ta, the ta side's share of a differential kick
* The tb side is the same half a cycle later, so it is not measured.
Hsense sense 0 poly(1) Vta 0 0.5

* coil alone at the centre tap's level
Vca ca 0 dc {vdda} ac 1
Vcb cb 0 {vdda}
Vcc cc 0 {vdda}
Xcoilnoise ca cb cc 0 coil
Hcoil coilsense 0 poly(2) Vca Vcb 0 -0.5 0.5

.control

* write the densities to their own file, clear of the solver's notes
shell rm -f noise.txt

* coil noise at the carrier harmonics
setplot const
noise v(coilsense) vca lin 4 $&f_carrier $&f_top
setplot previous
let spectrum = onoise_spectrum
let j = 0
while j < length(spectrum)
  let value = spectrum[j]
  echo coil_{$&j} = $&value >> noise.txt
  let j = j + 1
end
destroy all

* core noise at every bias point, near the carrier and at its harmonics
setplot const
let k = 0
while k < points
  set name = ta_{$&k}
  alter vta dc = $name
  set name = tb_{$&k}
  alter vtb dc = $name
  set name = basea_{$&k}
  alter vbasea dc = $name
  set name = baseb_{$&k}
  alter vbaseb dc = $name

  noise v(sense) vta dec 2 1e3 1e8
  setplot previous
  let spectrum = onoise_spectrum
  let j = 0
  while j < length(spectrum)
    let value = spectrum[j]
    echo low_{$&k}_{$&j} = $&value >> noise.txt
    let j = j + 1
  end
  destroy all

  setplot const
  noise v(sense) vta lin 4 $&f_carrier $&f_top
  setplot previous
  let spectrum = onoise_spectrum
  let j = 0
  while j < length(spectrum)
    let value = spectrum[j]
    echo high_{$&k}_{$&j} = $&value >> noise.txt
    let j = j + 1
  end
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
