oscillator transient through a sequence of fine codes
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* coarse: coarse code, 0 to 63
* tstep: largest time step, a 50th of a cycle
* tstop: end of the run
* The run's parameters also hold the 43 pairs of unit line sources Von0 to Von42
* and Voff0 to Voff42, whose PWL steps through the fine codes of the run.
.param coarse=32 tstep=5p tstop=50n
.include run.spice

.include osc_codes.sp

* unit lines through 1 kohm
Ron0 on0drive on0 1k
Roff0 off0drive off0 1k
Ron1 on1drive on1 1k
Roff1 off1drive off1 1k
Ron2 on2drive on2 1k
Roff2 off2drive off2 1k
Ron3 on3drive on3 1k
Roff3 off3drive off3 1k
Ron4 on4drive on4 1k
Roff4 off4drive off4 1k
Ron5 on5drive on5 1k
Roff5 off5drive off5 1k
Ron6 on6drive on6 1k
Roff6 off6drive off6 1k
Ron7 on7drive on7 1k
Roff7 off7drive off7 1k
Ron8 on8drive on8 1k
Roff8 off8drive off8 1k
Ron9 on9drive on9 1k
Roff9 off9drive off9 1k
Ron10 on10drive on10 1k
Roff10 off10drive off10 1k
Ron11 on11drive on11 1k
Roff11 off11drive off11 1k
Ron12 on12drive on12 1k
Roff12 off12drive off12 1k
Ron13 on13drive on13 1k
Roff13 off13drive off13 1k
Ron14 on14drive on14 1k
Roff14 off14drive off14 1k
Ron15 on15drive on15 1k
Roff15 off15drive off15 1k
Ron16 on16drive on16 1k
Roff16 off16drive off16 1k
Ron17 on17drive on17 1k
Roff17 off17drive off17 1k
Ron18 on18drive on18 1k
Roff18 off18drive off18 1k
Ron19 on19drive on19 1k
Roff19 off19drive off19 1k
Ron20 on20drive on20 1k
Roff20 off20drive off20 1k
Ron21 on21drive on21 1k
Roff21 off21drive off21 1k
Ron22 on22drive on22 1k
Roff22 off22drive off22 1k
Ron23 on23drive on23 1k
Roff23 off23drive off23 1k
Ron24 on24drive on24 1k
Roff24 off24drive off24 1k
Ron25 on25drive on25 1k
Roff25 off25drive off25 1k
Ron26 on26drive on26 1k
Roff26 off26drive off26 1k
Ron27 on27drive on27 1k
Roff27 off27drive off27 1k
Ron28 on28drive on28 1k
Roff28 off28drive off28 1k
Ron29 on29drive on29 1k
Roff29 off29drive off29 1k
Ron30 on30drive on30 1k
Roff30 off30drive off30 1k
Ron31 on31drive on31 1k
Roff31 off31drive off31 1k
Ron32 on32drive on32 1k
Roff32 off32drive off32 1k
Ron33 on33drive on33 1k
Roff33 off33drive off33 1k
Ron34 on34drive on34 1k
Roff34 off34drive off34 1k
Ron35 on35drive on35 1k
Roff35 off35drive off35 1k
Ron36 on36drive on36 1k
Roff36 off36drive off36 1k
Ron37 on37drive on37 1k
Roff37 off37drive off37 1k
Ron38 on38drive on38 1k
Roff38 off38drive off38 1k
Ron39 on39drive on39 1k
Roff39 off39drive off39 1k
Ron40 on40drive on40 1k
Roff40 off40drive off40 1k
Ron41 on41drive on41 1k
Roff41 off41drive off41 1k
Ron42 on42drive on42 1k
Roff42 off42drive off42 1k

.include osc_tank.sp

.option method=trap warn=1
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vdiff = v(ta)-v(tb)

* Find each device class's worst voltage between any two terminals over the
* whole run, bulk at ground; a thin-oxide gate sits at 0 or vdd, and a fine
* bank resistor spans a plate and a line or ground, which these pairs cover.
* The extracted bank is flat, its plates named xu0_nat where the schematic has xu0.nat.
let vfine = 0
foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42
  let on = v(on{$u})
  let off = v(off{$u})
  if bank_flat = 1
    let at = v(xfine.xu{$u}_nat)
    let ab = v(xfine.xu{$u}_nab)
    let bt = v(xfine.xu{$u}_nbt)
    let bb = v(xfine.xu{$u}_nbb)
  else
    let at = v(xfine.xu{$u}.nat)
    let ab = v(xfine.xu{$u}.nab)
    let bt = v(xfine.xu{$u}.nbt)
    let bb = v(xfine.xu{$u}.nbb)
  end
  let vfine = max(vfine, vecmax(abs(at-ab)))
  let vfine = max(vfine, vecmax(abs(bt-bb)))
  let vfine = max(vfine, vecmax(abs(at-off)))
  let vfine = max(vfine, vecmax(abs(ab-off)))
  let vfine = max(vfine, vecmax(abs(bt-on)))
  let vfine = max(vfine, vecmax(abs(bb-on)))
  let vfine = max(vfine, vecmax(abs(at)))
  let vfine = max(vfine, vecmax(abs(ab)))
  let vfine = max(vfine, vecmax(abs(bt)))
  let vfine = max(vfine, vecmax(abs(bb)))
  let vfine = max(vfine, vecmax(abs(on)))
  let vfine = max(vfine, vecmax(abs(off)))
end
echo vmax_fine_switch_v = $&vfine

let vcoarse = 0
foreach k 0 1 2 3 4 5
  let sa = v(xcoarse.sa$k)
  let sb = v(xcoarse.sb$k)
  let gate = v(xcoarse.gate$k)
  let vcoarse = max(vcoarse, vecmax(abs(sa-gate)))
  let vcoarse = max(vcoarse, vecmax(abs(sb-gate)))
  let vcoarse = max(vcoarse, vecmax(abs(sa-sb)))
  let vcoarse = max(vcoarse, vecmax(abs(sa)))
  let vcoarse = max(vcoarse, vecmax(abs(sb)))
  let vcoarse = max(vcoarse, vecmax(abs(gate)))
end
echo vmax_coarse_switch_v = $&vcoarse

let vclock = 0
let vclock = max(vclock, vecmax(abs(v(xdiv.med)-v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.mt)-v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.med)-v(xdiv.mt))))
let vclock = max(vclock, vecmax(abs(v(xdiv.med))))
let vclock = max(vclock, vecmax(abs(v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.mt))))
let vclock = max(vclock, vecmax(abs(v(xdiv.meh)-v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.mt)-v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.meh)-v(xdiv.mt))))
let vclock = max(vclock, vecmax(abs(v(xdiv.meh))))
let vclock = max(vclock, vecmax(abs(v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.mt))))
let vclock = max(vclock, vecmax(abs(v(xdiv.sed)-v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.st)-v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.sed)-v(xdiv.st))))
let vclock = max(vclock, vecmax(abs(v(xdiv.sed))))
let vclock = max(vclock, vecmax(abs(v(xdiv.cn))))
let vclock = max(vclock, vecmax(abs(v(xdiv.st))))
let vclock = max(vclock, vecmax(abs(v(xdiv.seh)-v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.st)-v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.seh)-v(xdiv.st))))
let vclock = max(vclock, vecmax(abs(v(xdiv.seh))))
let vclock = max(vclock, vecmax(abs(v(xdiv.cp))))
let vclock = max(vclock, vecmax(abs(v(xdiv.st))))
echo vmax_div_clock_v = $&vclock

* measure the pair's collector, base and emitter extremes over the whole run
let vce = max(v(ta), v(tb)) - v(xcore.tail)
let vcb = max(v(ta)-v(xcore.basea), v(tb)-v(xcore.baseb))
let veb = max(v(xcore.tail)-v(xcore.basea), v(xcore.tail)-v(xcore.baseb))
let vce_max = vecmax(vce)
let vcb_max = vecmax(vcb)
let veb_max = vecmax(veb)
echo vce_max_osc_v = $&vce_max
echo vcb_max_osc_v = $&vcb_max
echo veb_max_osc_v = $&veb_max

* measure the pair's forward base-collector voltage
let vbc = max(v(xcore.basea)-v(ta), v(xcore.baseb)-v(tb))
let vbc_max = vecmax(vbc)
echo vbc_forward_max_v = $&vbc_max

wrdata osc.txt vdiff
.endc
.end
