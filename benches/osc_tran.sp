oscillator transient
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* coarse: coarse code, 0 to 63
* fine: fine code, 0 to 63
* prop: proportional bit, 0 or 1
* tstep: largest time step, a 50th of a cycle for frequency and a 200th for timing
* tstop: end of the run, figures come from its last third
* vbias: bias cell voltage behind 1 kohm, 1.10 V at typ
.param coarse=32 fine=0 prop=0 tstep=5p tstop=20n vbias=1.10
.include run.spice

* split codes into bits
.param c0v={vdd*(coarse-2*floor(coarse/2))}
.param c1v={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param c2v={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param c3v={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param c4v={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param c5v={vdd*(floor(coarse/32)-2*floor(coarse/64))}
.param f0v={vdd*(fine-2*floor(fine/2))}
.param f1v={vdd*(floor(fine/2)-2*floor(fine/4))}
.param f2v={vdd*(floor(fine/4)-2*floor(fine/8))}
.param f3v={vdd*(floor(fine/8)-2*floor(fine/16))}
.param f4v={vdd*(floor(fine/16)-2*floor(fine/32))}
.param f5v={vdd*(floor(fine/32)-2*floor(fine/64))}
.param pv={vdd*prop}
.param tmeas={tstop*2/3}
.param tmiddle={tstop*5/6}
.csparam tmeas={tmeas}
.csparam tmiddle={tmiddle}
.csparam tstop={tstop}

* supplies, coil current through Vcoil
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}
Vcoil vdda ct 0

* base bias with the bias cell's source impedance
Vvb vbsource 0 {vbias}
Rvb vbsource vb 1k

* code bits through 1 kohm
Vc0 c0drive 0 {c0v}
Vc1 c1drive 0 {c1v}
Vc2 c2drive 0 {c2v}
Vc3 c3drive 0 {c3v}
Vc4 c4drive 0 {c4v}
Vc5 c5drive 0 {c5v}
Rc0 c0drive c0 1k
Rc1 c1drive c1 1k
Rc2 c2drive c2 1k
Rc3 c3drive c3 1k
Rc4 c4drive c4 1k
Rc5 c5drive c5 1k
Vf0 f0drive 0 {f0v}
Vf1 f1drive 0 {f1v}
Vf2 f2drive 0 {f2v}
Vf3 f3drive 0 {f3v}
Vf4 f4drive 0 {f4v}
Vf5 f5drive 0 {f5v}
Vprop propdrive 0 {pv}
Rf0 f0drive f0 1k
Rf1 f1drive f1 1k
Rf2 f2drive f2 1k
Rf3 f3drive f3 1k
Rf4 f4drive f4 1k
Rf5 f5drive f5 1k
Rprop propdrive prop 1k

* tank
Xcoil ta tb ct 0 coil
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank
Xfine ta tb f5 f4 f3 f2 f1 f0 prop c5 c4 c3 vdd 0 fine_bank

* divider on the tank, 100 uA bias as from the bias cell
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2
Iibdiv vdda ibdiv 100u

* buffer input stand-in, 20 fF a side
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* kick start, about 40 mV differential
Ikick ta tb pulse(0 0.5m 20p 10p 10p 100p)

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vdiff = v(ta)-v(tb)

* measure frequency from rising zero crossings in the last third
let tfirst = -1
let tsecond = -1
let tlast = -1
meas tran tfirst when vdiff=0 rise=1 td=$&tmeas
meas tran tsecond when vdiff=0 rise=2 td=$&tmeas
meas tran tlast when vdiff=0 rise=last
if tfirst < 0 or tsecond < 0 or tlast < tsecond
  echo error: no oscillation in the last third
  quit 1
end
let cycles = floor((tlast-tfirst)/(tsecond-tfirst)+0.5)
let f_ghz = cycles/(tlast-tfirst)/1e9
echo f_ghz = $&f_ghz

* measure amplitude in both halves of the last third
meas tran vhigh max vdiff from=$&tmeas to=$&tstop
meas tran vlow min vdiff from=$&tmeas to=$&tstop
meas tran vearly max vdiff from=$&tmeas to=$&tmiddle
meas tran vlate max vdiff from=$&tmiddle to=$&tstop
let amp_pp_v = vhigh-vlow
let amp_drift_pct = 100*(vlate-vearly)/vlate
echo amp_pp_v = $&amp_pp_v
echo amp_drift_pct = $&amp_drift_pct

* measure supply current, coil current alone is the core's
meas tran ivdda avg i(vvdda) from=$&tmeas to=$&tstop
meas tran icoil avg i(vcoil) from=$&tmeas to=$&tstop
let i_vdda_ma = -ivdda*1000
let i_core_ma = icoil*1000
echo i_vdda_ma = $&i_vdda_ma
echo i_core_ma = $&i_core_ma

* measure start-up to 90 % of the final amplitude
let tstart = -1
let threshold = 0.45*amp_pp_v
meas tran tstart when vdiff=$&threshold rise=1
if tstart < 0
  echo error: start-up not found
  quit 1
end
let startup_ns = tstart*1e9
echo startup_ns = $&startup_ns

* find the worst voltage across any thin-oxide switch terminal pair
let vswitch = 0
foreach k 0 1 2 3 4 5
  let sa = v(xcoarse.sa$k)
  let sb = v(xcoarse.sb$k)
  let gate = v(xcoarse.gate$k)
  let vswitch = max(vswitch, vecmax(abs(sa-gate)))
  let vswitch = max(vswitch, vecmax(abs(sb-gate)))
  let vswitch = max(vswitch, vecmax(abs(sa-sb)))
  let vswitch = max(vswitch, vecmax(abs(sa)))
  let vswitch = max(vswitch, vecmax(abs(sb)))
  let vswitch = max(vswitch, vecmax(abs(gate)))
end
let vlv_max_v = max(vswitch, vecmax(v(vdd)))
echo vlv_switch_v = $&vswitch
echo vlv_max_v = $&vlv_max_v

* measure the pair's forward base-collector voltage
let vbc = max(v(xcore.basea)-v(ta), v(xcore.baseb)-v(tb))
meas tran vbcmax max vbc from=$&tmeas to=$&tstop
echo vbc_max_v = $&vbcmax

wrdata osc.txt vdiff
.endc
.end
