Oscillator impulse sensitivity by charge kicks
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* tstep: largest time step
* tstop: end of the run
* tsave: start of the saved record
* run.spice also holds the kick train Ikick, equal charge pulses from ta to tb
* codes.spice: code drivers and the fine bank on ta and tb
.param tstep=2.5p tstop=60n tsave=4n
.include run.spice
.include codes.spice

* supplies, coil current through Vcoil
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}
Vcoil vdda ct 0

* tank
Xcoil ta tb ct 0 coil
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb c5 c4 vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank

* bias cell, its buffer output parked at vdda
Xbias vdda 0 vdd ibdiv vdda vb cgm_bias

* divider on the tank with a 20 fF buffer input a side
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* start-up kick, about 40 mV differential
Istart ta tb pulse(0 0.5m 20p 10p 10p 100p)

.option method=trap
.tran {tstep} {tstop} {tsave} {tstep}

.control
run
let vdiff = v(ta)-v(tb)
let va = v(ta)
let vbase_a = v(xcore.basea)
let vbase_b = v(xcore.baseb)
meas tran amp_pp_v pp vdiff
echo amp_pp_v = $&amp_pp_v
wrdata isf.txt vdiff va v(tb) vbase_a vbase_b
.endc
.end
