tank admittance at the operating point
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* coarse: coarse code, 0 to 63
* fine: fine code, 0 to 63
* prop: proportional bit, 0 or 1
* vbias: bias cell voltage behind 1 kohm, 1.10 V at typ
.param coarse=32 fine=0 prop=0 vbias=1.10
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

* differential probe, 1 A into ta and out of tb
Iprobe tb ta dc 0 ac 1

.control
op
let i_core_op_ma = i(vcoil)*1000
echo i_core_op_ma = $&i_core_op_ma

* sweep 1 MHz apart over the band at every corner
ac lin 1501 3.3e9 4.8e9
let yim = imag(1/(v(ta)-v(tb)))
let yre = real(1/(v(ta)-v(tb)))

* find the resonance where the susceptance crosses zero
let fres = -1
meas ac fres when yim=0 rise=1
if fres < 0
  echo error: no resonance between 3.3 and 4.8 GHz
  quit 1
end
let f_ac_ghz = fres/1e9
echo f_ac_ghz = $&f_ac_ghz

* report the net conductance there, negative while the core can start
meas ac gres find yre at=$&fres
let g_ac_ms = gres*1000
echo g_ac_ms = $&g_ac_ms
.endc
.end
