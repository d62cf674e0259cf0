tank admittance at the operating point
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* coarse: coarse code, 0 to 63
* fine: fine code, 0 to 63
* prop: proportional bit, 0 or 1
.param coarse=32 fine=0 prop=0
.include run.spice

* split codes into bits
.param c0v={vdd*(coarse-2*floor(coarse/2))}
.param c1v={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param c2v={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param c3v={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param c4v={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param c5v={vdd*(floor(coarse/32)-2*floor(coarse/64))}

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

* unit controls as the logic decodes them: fine bits 0 to 2 binary, bits 3
* to 5 a thermometer code of seven units, prop a unit of its own
.param fb0={floor(fine/1)-2*floor(fine/2)}
.param fb1={floor(fine/2)-2*floor(fine/4)}
.param fb2={floor(fine/4)-2*floor(fine/8)}
.param fupper={floor(fine/8)}
.param cb3={floor(coarse/8)-2*floor(coarse/16)}
.param cb4={floor(coarse/16)-2*floor(coarse/32)}
.param cb5={floor(coarse/32)-2*floor(coarse/64)}
.param live0={fb0}
.param live1={fb1}
.param live2={fb2}
.param live3={min(max(fupper-0,0),1)}
.param live4={min(max(fupper-1,0),1)}
.param live5={min(max(fupper-2,0),1)}
.param live6={min(max(fupper-3,0),1)}
.param live7={min(max(fupper-4,0),1)}
.param live8={min(max(fupper-5,0),1)}
.param live9={min(max(fupper-6,0),1)}
.param live10={prop}
.param live11={fb0*cb3}
.param live12={fb1*cb3}
.param live13={fb2*cb3}
.param live14={min(max(fupper-0,0),1)*cb3}
.param live15={min(max(fupper-1,0),1)*cb3}
.param live16={min(max(fupper-2,0),1)*cb3}
.param live17={min(max(fupper-3,0),1)*cb3}
.param live18={min(max(fupper-4,0),1)*cb3}
.param live19={min(max(fupper-5,0),1)*cb3}
.param live20={min(max(fupper-6,0),1)*cb3}
.param live21={fb0*cb4}
.param live22={fb1*cb4}
.param live23={fb2*cb4}
.param live24={min(max(fupper-0,0),1)*cb4}
.param live25={min(max(fupper-1,0),1)*cb4}
.param live26={min(max(fupper-2,0),1)*cb4}
.param live27={min(max(fupper-3,0),1)*cb4}
.param live28={min(max(fupper-4,0),1)*cb4}
.param live29={min(max(fupper-5,0),1)*cb4}
.param live30={min(max(fupper-6,0),1)*cb4}
.param live31={prop*cb4}
.param live32={fb0*cb5}
.param live33={fb1*cb5}
.param live34={fb2*cb5}
.param live35={min(max(fupper-0,0),1)*cb5}
.param live36={min(max(fupper-1,0),1)*cb5}
.param live37={min(max(fupper-2,0),1)*cb5}
.param live38={min(max(fupper-3,0),1)*cb5}
.param live39={min(max(fupper-4,0),1)*cb5}
.param live40={min(max(fupper-5,0),1)*cb5}
.param live41={min(max(fupper-6,0),1)*cb5}
.param live42={prop*cb5}

* unit controls through 1 kohm, on and off lines
Von0 on0drive 0 {vdd*live0}
Ron0 on0drive on0 1k
Voff0 off0drive 0 {vdd*(1-live0)}
Roff0 off0drive off0 1k
Von1 on1drive 0 {vdd*live1}
Ron1 on1drive on1 1k
Voff1 off1drive 0 {vdd*(1-live1)}
Roff1 off1drive off1 1k
Von2 on2drive 0 {vdd*live2}
Ron2 on2drive on2 1k
Voff2 off2drive 0 {vdd*(1-live2)}
Roff2 off2drive off2 1k
Von3 on3drive 0 {vdd*live3}
Ron3 on3drive on3 1k
Voff3 off3drive 0 {vdd*(1-live3)}
Roff3 off3drive off3 1k
Von4 on4drive 0 {vdd*live4}
Ron4 on4drive on4 1k
Voff4 off4drive 0 {vdd*(1-live4)}
Roff4 off4drive off4 1k
Von5 on5drive 0 {vdd*live5}
Ron5 on5drive on5 1k
Voff5 off5drive 0 {vdd*(1-live5)}
Roff5 off5drive off5 1k
Von6 on6drive 0 {vdd*live6}
Ron6 on6drive on6 1k
Voff6 off6drive 0 {vdd*(1-live6)}
Roff6 off6drive off6 1k
Von7 on7drive 0 {vdd*live7}
Ron7 on7drive on7 1k
Voff7 off7drive 0 {vdd*(1-live7)}
Roff7 off7drive off7 1k
Von8 on8drive 0 {vdd*live8}
Ron8 on8drive on8 1k
Voff8 off8drive 0 {vdd*(1-live8)}
Roff8 off8drive off8 1k
Von9 on9drive 0 {vdd*live9}
Ron9 on9drive on9 1k
Voff9 off9drive 0 {vdd*(1-live9)}
Roff9 off9drive off9 1k
Von10 on10drive 0 {vdd*live10}
Ron10 on10drive on10 1k
Voff10 off10drive 0 {vdd*(1-live10)}
Roff10 off10drive off10 1k
Von11 on11drive 0 {vdd*live11}
Ron11 on11drive on11 1k
Voff11 off11drive 0 {vdd*(1-live11)}
Roff11 off11drive off11 1k
Von12 on12drive 0 {vdd*live12}
Ron12 on12drive on12 1k
Voff12 off12drive 0 {vdd*(1-live12)}
Roff12 off12drive off12 1k
Von13 on13drive 0 {vdd*live13}
Ron13 on13drive on13 1k
Voff13 off13drive 0 {vdd*(1-live13)}
Roff13 off13drive off13 1k
Von14 on14drive 0 {vdd*live14}
Ron14 on14drive on14 1k
Voff14 off14drive 0 {vdd*(1-live14)}
Roff14 off14drive off14 1k
Von15 on15drive 0 {vdd*live15}
Ron15 on15drive on15 1k
Voff15 off15drive 0 {vdd*(1-live15)}
Roff15 off15drive off15 1k
Von16 on16drive 0 {vdd*live16}
Ron16 on16drive on16 1k
Voff16 off16drive 0 {vdd*(1-live16)}
Roff16 off16drive off16 1k
Von17 on17drive 0 {vdd*live17}
Ron17 on17drive on17 1k
Voff17 off17drive 0 {vdd*(1-live17)}
Roff17 off17drive off17 1k
Von18 on18drive 0 {vdd*live18}
Ron18 on18drive on18 1k
Voff18 off18drive 0 {vdd*(1-live18)}
Roff18 off18drive off18 1k
Von19 on19drive 0 {vdd*live19}
Ron19 on19drive on19 1k
Voff19 off19drive 0 {vdd*(1-live19)}
Roff19 off19drive off19 1k
Von20 on20drive 0 {vdd*live20}
Ron20 on20drive on20 1k
Voff20 off20drive 0 {vdd*(1-live20)}
Roff20 off20drive off20 1k
Von21 on21drive 0 {vdd*live21}
Ron21 on21drive on21 1k
Voff21 off21drive 0 {vdd*(1-live21)}
Roff21 off21drive off21 1k
Von22 on22drive 0 {vdd*live22}
Ron22 on22drive on22 1k
Voff22 off22drive 0 {vdd*(1-live22)}
Roff22 off22drive off22 1k
Von23 on23drive 0 {vdd*live23}
Ron23 on23drive on23 1k
Voff23 off23drive 0 {vdd*(1-live23)}
Roff23 off23drive off23 1k
Von24 on24drive 0 {vdd*live24}
Ron24 on24drive on24 1k
Voff24 off24drive 0 {vdd*(1-live24)}
Roff24 off24drive off24 1k
Von25 on25drive 0 {vdd*live25}
Ron25 on25drive on25 1k
Voff25 off25drive 0 {vdd*(1-live25)}
Roff25 off25drive off25 1k
Von26 on26drive 0 {vdd*live26}
Ron26 on26drive on26 1k
Voff26 off26drive 0 {vdd*(1-live26)}
Roff26 off26drive off26 1k
Von27 on27drive 0 {vdd*live27}
Ron27 on27drive on27 1k
Voff27 off27drive 0 {vdd*(1-live27)}
Roff27 off27drive off27 1k
Von28 on28drive 0 {vdd*live28}
Ron28 on28drive on28 1k
Voff28 off28drive 0 {vdd*(1-live28)}
Roff28 off28drive off28 1k
Von29 on29drive 0 {vdd*live29}
Ron29 on29drive on29 1k
Voff29 off29drive 0 {vdd*(1-live29)}
Roff29 off29drive off29 1k
Von30 on30drive 0 {vdd*live30}
Ron30 on30drive on30 1k
Voff30 off30drive 0 {vdd*(1-live30)}
Roff30 off30drive off30 1k
Von31 on31drive 0 {vdd*live31}
Ron31 on31drive on31 1k
Voff31 off31drive 0 {vdd*(1-live31)}
Roff31 off31drive off31 1k
Von32 on32drive 0 {vdd*live32}
Ron32 on32drive on32 1k
Voff32 off32drive 0 {vdd*(1-live32)}
Roff32 off32drive off32 1k
Von33 on33drive 0 {vdd*live33}
Ron33 on33drive on33 1k
Voff33 off33drive 0 {vdd*(1-live33)}
Roff33 off33drive off33 1k
Von34 on34drive 0 {vdd*live34}
Ron34 on34drive on34 1k
Voff34 off34drive 0 {vdd*(1-live34)}
Roff34 off34drive off34 1k
Von35 on35drive 0 {vdd*live35}
Ron35 on35drive on35 1k
Voff35 off35drive 0 {vdd*(1-live35)}
Roff35 off35drive off35 1k
Von36 on36drive 0 {vdd*live36}
Ron36 on36drive on36 1k
Voff36 off36drive 0 {vdd*(1-live36)}
Roff36 off36drive off36 1k
Von37 on37drive 0 {vdd*live37}
Ron37 on37drive on37 1k
Voff37 off37drive 0 {vdd*(1-live37)}
Roff37 off37drive off37 1k
Von38 on38drive 0 {vdd*live38}
Ron38 on38drive on38 1k
Voff38 off38drive 0 {vdd*(1-live38)}
Roff38 off38drive off38 1k
Von39 on39drive 0 {vdd*live39}
Ron39 on39drive on39 1k
Voff39 off39drive 0 {vdd*(1-live39)}
Roff39 off39drive off39 1k
Von40 on40drive 0 {vdd*live40}
Ron40 on40drive on40 1k
Voff40 off40drive 0 {vdd*(1-live40)}
Roff40 off40drive off40 1k
Von41 on41drive 0 {vdd*live41}
Ron41 on41drive on41 1k
Voff41 off41drive 0 {vdd*(1-live41)}
Roff41 off41drive off41 1k
Von42 on42drive 0 {vdd*live42}
Ron42 on42drive on42 1k
Voff42 off42drive 0 {vdd*(1-live42)}
Roff42 off42drive off42 1k

* tank
Xcoil ta tb ct 0 coil
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb c5 c4 vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank
Xfine ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14
+ off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27 off28 off29
+ off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41 off42
+ vdd 0 fine_bank

* divider on the tank
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2

* buffer input stand-in, 20 fF a side
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* differential probe, 1 A into ta and out of tb
Iprobe tb ta dc 0 ac 1

.control
op
let i_core_op_ma = i(vcoil)*1000
echo i_core_op_ma = $&i_core_op_ma

* coarse switch nodes and their drives, where the loop deck starts them
let coarse_sa0 = v(xcoarse.sa0)
echo coarse_sa0 = $&coarse_sa0
let coarse_sb0 = v(xcoarse.sb0)
echo coarse_sb0 = $&coarse_sb0
let coarse_off0 = v(xcoarse.off0)
echo coarse_off0 = $&coarse_off0
let coarse_gate0 = v(xcoarse.gate0)
echo coarse_gate0 = $&coarse_gate0
let coarse_sa1 = v(xcoarse.sa1)
echo coarse_sa1 = $&coarse_sa1
let coarse_sb1 = v(xcoarse.sb1)
echo coarse_sb1 = $&coarse_sb1
let coarse_off1 = v(xcoarse.off1)
echo coarse_off1 = $&coarse_off1
let coarse_gate1 = v(xcoarse.gate1)
echo coarse_gate1 = $&coarse_gate1
let coarse_sa2 = v(xcoarse.sa2)
echo coarse_sa2 = $&coarse_sa2
let coarse_sb2 = v(xcoarse.sb2)
echo coarse_sb2 = $&coarse_sb2
let coarse_off2 = v(xcoarse.off2)
echo coarse_off2 = $&coarse_off2
let coarse_gate2 = v(xcoarse.gate2)
echo coarse_gate2 = $&coarse_gate2
let coarse_sa3 = v(xcoarse.sa3)
echo coarse_sa3 = $&coarse_sa3
let coarse_sb3 = v(xcoarse.sb3)
echo coarse_sb3 = $&coarse_sb3
let coarse_off3 = v(xcoarse.off3)
echo coarse_off3 = $&coarse_off3
let coarse_gate3 = v(xcoarse.gate3)
echo coarse_gate3 = $&coarse_gate3
let coarse_sa4 = v(xcoarse.sa4)
echo coarse_sa4 = $&coarse_sa4
let coarse_sb4 = v(xcoarse.sb4)
echo coarse_sb4 = $&coarse_sb4
let coarse_off4 = v(xcoarse.off4)
echo coarse_off4 = $&coarse_off4
let coarse_gate4 = v(xcoarse.gate4)
echo coarse_gate4 = $&coarse_gate4
let coarse_sa5 = v(xcoarse.sa5)
echo coarse_sa5 = $&coarse_sa5
let coarse_sb5 = v(xcoarse.sb5)
echo coarse_sb5 = $&coarse_sb5
let coarse_off5 = v(xcoarse.off5)
echo coarse_off5 = $&coarse_off5
let coarse_gate5 = v(xcoarse.gate5)
echo coarse_gate5 = $&coarse_gate5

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

* share of the swing on ta at each coarse switch node
let share0 = real(v(xcoarse.sa0)/v(ta))
meas ac coarse_share0 find share0 at=$&fres
let share1 = real(v(xcoarse.sa1)/v(ta))
meas ac coarse_share1 find share1 at=$&fres
let share2 = real(v(xcoarse.sa2)/v(ta))
meas ac coarse_share2 find share2 at=$&fres
let share3 = real(v(xcoarse.sa3)/v(ta))
meas ac coarse_share3 find share3 at=$&fres
let share4 = real(v(xcoarse.sa4)/v(ta))
meas ac coarse_share4 find share4 at=$&fres
let share5 = real(v(xcoarse.sa5)/v(ta))
meas ac coarse_share5 find share5 at=$&fres
.endc
.end
