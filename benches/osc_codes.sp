* Supplies, bias and coarse code of the oscillator transients
* split codes into bits
.param c0v={vdd*(coarse-2*floor(coarse/2))}
.param c1v={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param c2v={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param c3v={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param c4v={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param c5v={vdd*(floor(coarse/32)-2*floor(coarse/64))}
.csparam tstop={tstop}

* supplies, coil current through Vcoil
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}
Vcoil vdda ct 0

* bias cell, enabled through 1 kohm as from the logic
Ven ensource 0 {vdd}
Ren ensource en 1k
Xbias vdda 0 en ibdiv ibbuf vb cgm_bias
XMbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the buffer's tail reference
XCbuf ibbuf 0 cap_cmim w=10u l=10u ; the buffer's tail decoupling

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

