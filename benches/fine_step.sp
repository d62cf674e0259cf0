* fine bank step
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* c5v c4v c3v: coarse bits 5, 4 and 3 seen by the bank, 0 or 1
* ctank: differential tank capacitance at typ for step_ppm, coarse bits included
* ctrack: 1 scales ctank with the corner's cmim area capacitance, 0 takes it as given
* amp: tank swing of each side in the voltage check, volts peak
* tstop: length of the voltage check transient, 0 skips it, 30n or more
.param c5v=0 c4v=0 c3v=0 ctank=1.1273p ctrack=1 amp=0.5 tstop=0
.include run.spice
.param ctankc={ctank*(ctrack*cap_carea/1.5e-15+1-ctrack)}
.param tsw={max(tstop-10n,5n)}
.csparam band={8*c3v+16*c4v+32*c5v}

* hand parameters to the control section
Rpctank pctank 0 {ctankc*1e15}
Rpstop pstop 0 {tstop*1e9+1}
Rpsw psw 0 {tsw*1e9}
Rpvdd pvdd 0 {vdd}

* supplies
Vdd vdd 0 {vdd}

* Hold both tank nodes at vdda like the coil's centre tap. The small-signal
* drive is differential, the swing source carries the voltage check and is
* zero at the operating point. The admittance takes the mean of both sides'
* currents, because a unit's bias is not the same on both sides.
Vta ta1 0 dc {vdda} ac 0.5
Vtb tb1 0 dc {vdda} ac 0.5 180
Bta ta ta1 v=amp*min(time/4n,1)*sin(2*pi*4e9*time)
Btb tb tb1 v=-amp*min(time/4n,1)*sin(2*pi*4e9*time)

* unit controls through 200 ohm, fine 21 to 42 and prop on 10 ns before the end
* of the transient, decoded as the logic does
.param lb0={1} la0={0}
.param lb1={0} la1={1}
.param lb2={1} la2={0}
.param lb3={1} la3={1}
.param lb4={1} la4={1}
.param lb5={0} la5={1}
.param lb6={0} la6={1}
.param lb7={0} la7={1}
.param lb8={0} la8={0}
.param lb9={0} la9={0}
.param lb10={0} la10={1}
.param lb11={1*c3v} la11={0*c3v}
.param lb12={0*c3v} la12={1*c3v}
.param lb13={1*c3v} la13={0*c3v}
.param lb14={1*c3v} la14={1*c3v}
.param lb15={1*c3v} la15={1*c3v}
.param lb16={0*c3v} la16={1*c3v}
.param lb17={0*c3v} la17={1*c3v}
.param lb18={0*c3v} la18={1*c3v}
.param lb19={0*c3v} la19={0*c3v}
.param lb20={0*c3v} la20={0*c3v}
.param lb21={1*c4v} la21={0*c4v}
.param lb22={0*c4v} la22={1*c4v}
.param lb23={1*c4v} la23={0*c4v}
.param lb24={1*c4v} la24={1*c4v}
.param lb25={1*c4v} la25={1*c4v}
.param lb26={0*c4v} la26={1*c4v}
.param lb27={0*c4v} la27={1*c4v}
.param lb28={0*c4v} la28={1*c4v}
.param lb29={0*c4v} la29={0*c4v}
.param lb30={0*c4v} la30={0*c4v}
.param lb31={0*c4v} la31={1*c4v}
.param lb32={1*c5v} la32={0*c5v}
.param lb33={0*c5v} la33={1*c5v}
.param lb34={1*c5v} la34={0*c5v}
.param lb35={1*c5v} la35={1*c5v}
.param lb36={1*c5v} la36={1*c5v}
.param lb37={0*c5v} la37={1*c5v}
.param lb38={0*c5v} la38={1*c5v}
.param lb39={0*c5v} la39={1*c5v}
.param lb40={0*c5v} la40={0*c5v}
.param lb41={0*c5v} la41={0*c5v}
.param lb42={0*c5v} la42={1*c5v}
Von0 on0s 0 dc 0 pwl(0 {vdd*lb0} {tsw} {vdd*lb0} {tsw+30p} {vdd*la0})
Voff0 off0s 0 dc 0 pwl(0 {vdd-vdd*lb0} {tsw} {vdd-vdd*lb0} {tsw+30p} {vdd-vdd*la0})
Ron0 on0s on0 200
Roff0 off0s off0 200
Von1 on1s 0 dc 0 pwl(0 {vdd*lb1} {tsw} {vdd*lb1} {tsw+30p} {vdd*la1})
Voff1 off1s 0 dc 0 pwl(0 {vdd-vdd*lb1} {tsw} {vdd-vdd*lb1} {tsw+30p} {vdd-vdd*la1})
Ron1 on1s on1 200
Roff1 off1s off1 200
Von2 on2s 0 dc 0 pwl(0 {vdd*lb2} {tsw} {vdd*lb2} {tsw+30p} {vdd*la2})
Voff2 off2s 0 dc 0 pwl(0 {vdd-vdd*lb2} {tsw} {vdd-vdd*lb2} {tsw+30p} {vdd-vdd*la2})
Ron2 on2s on2 200
Roff2 off2s off2 200
Von3 on3s 0 dc 0 pwl(0 {vdd*lb3} {tsw} {vdd*lb3} {tsw+30p} {vdd*la3})
Voff3 off3s 0 dc 0 pwl(0 {vdd-vdd*lb3} {tsw} {vdd-vdd*lb3} {tsw+30p} {vdd-vdd*la3})
Ron3 on3s on3 200
Roff3 off3s off3 200
Von4 on4s 0 dc 0 pwl(0 {vdd*lb4} {tsw} {vdd*lb4} {tsw+30p} {vdd*la4})
Voff4 off4s 0 dc 0 pwl(0 {vdd-vdd*lb4} {tsw} {vdd-vdd*lb4} {tsw+30p} {vdd-vdd*la4})
Ron4 on4s on4 200
Roff4 off4s off4 200
Von5 on5s 0 dc 0 pwl(0 {vdd*lb5} {tsw} {vdd*lb5} {tsw+30p} {vdd*la5})
Voff5 off5s 0 dc 0 pwl(0 {vdd-vdd*lb5} {tsw} {vdd-vdd*lb5} {tsw+30p} {vdd-vdd*la5})
Ron5 on5s on5 200
Roff5 off5s off5 200
Von6 on6s 0 dc 0 pwl(0 {vdd*lb6} {tsw} {vdd*lb6} {tsw+30p} {vdd*la6})
Voff6 off6s 0 dc 0 pwl(0 {vdd-vdd*lb6} {tsw} {vdd-vdd*lb6} {tsw+30p} {vdd-vdd*la6})
Ron6 on6s on6 200
Roff6 off6s off6 200
Von7 on7s 0 dc 0 pwl(0 {vdd*lb7} {tsw} {vdd*lb7} {tsw+30p} {vdd*la7})
Voff7 off7s 0 dc 0 pwl(0 {vdd-vdd*lb7} {tsw} {vdd-vdd*lb7} {tsw+30p} {vdd-vdd*la7})
Ron7 on7s on7 200
Roff7 off7s off7 200
Von8 on8s 0 dc 0 pwl(0 {vdd*lb8} {tsw} {vdd*lb8} {tsw+30p} {vdd*la8})
Voff8 off8s 0 dc 0 pwl(0 {vdd-vdd*lb8} {tsw} {vdd-vdd*lb8} {tsw+30p} {vdd-vdd*la8})
Ron8 on8s on8 200
Roff8 off8s off8 200
Von9 on9s 0 dc 0 pwl(0 {vdd*lb9} {tsw} {vdd*lb9} {tsw+30p} {vdd*la9})
Voff9 off9s 0 dc 0 pwl(0 {vdd-vdd*lb9} {tsw} {vdd-vdd*lb9} {tsw+30p} {vdd-vdd*la9})
Ron9 on9s on9 200
Roff9 off9s off9 200
Von10 on10s 0 dc 0 pwl(0 {vdd*lb10} {tsw} {vdd*lb10} {tsw+30p} {vdd*la10})
Voff10 off10s 0 dc 0 pwl(0 {vdd-vdd*lb10} {tsw} {vdd-vdd*lb10} {tsw+30p} {vdd-vdd*la10})
Ron10 on10s on10 200
Roff10 off10s off10 200
Von11 on11s 0 dc 0 pwl(0 {vdd*lb11} {tsw} {vdd*lb11} {tsw+30p} {vdd*la11})
Voff11 off11s 0 dc 0 pwl(0 {vdd-vdd*lb11} {tsw} {vdd-vdd*lb11} {tsw+30p} {vdd-vdd*la11})
Ron11 on11s on11 200
Roff11 off11s off11 200
Von12 on12s 0 dc 0 pwl(0 {vdd*lb12} {tsw} {vdd*lb12} {tsw+30p} {vdd*la12})
Voff12 off12s 0 dc 0 pwl(0 {vdd-vdd*lb12} {tsw} {vdd-vdd*lb12} {tsw+30p} {vdd-vdd*la12})
Ron12 on12s on12 200
Roff12 off12s off12 200
Von13 on13s 0 dc 0 pwl(0 {vdd*lb13} {tsw} {vdd*lb13} {tsw+30p} {vdd*la13})
Voff13 off13s 0 dc 0 pwl(0 {vdd-vdd*lb13} {tsw} {vdd-vdd*lb13} {tsw+30p} {vdd-vdd*la13})
Ron13 on13s on13 200
Roff13 off13s off13 200
Von14 on14s 0 dc 0 pwl(0 {vdd*lb14} {tsw} {vdd*lb14} {tsw+30p} {vdd*la14})
Voff14 off14s 0 dc 0 pwl(0 {vdd-vdd*lb14} {tsw} {vdd-vdd*lb14} {tsw+30p} {vdd-vdd*la14})
Ron14 on14s on14 200
Roff14 off14s off14 200
Von15 on15s 0 dc 0 pwl(0 {vdd*lb15} {tsw} {vdd*lb15} {tsw+30p} {vdd*la15})
Voff15 off15s 0 dc 0 pwl(0 {vdd-vdd*lb15} {tsw} {vdd-vdd*lb15} {tsw+30p} {vdd-vdd*la15})
Ron15 on15s on15 200
Roff15 off15s off15 200
Von16 on16s 0 dc 0 pwl(0 {vdd*lb16} {tsw} {vdd*lb16} {tsw+30p} {vdd*la16})
Voff16 off16s 0 dc 0 pwl(0 {vdd-vdd*lb16} {tsw} {vdd-vdd*lb16} {tsw+30p} {vdd-vdd*la16})
Ron16 on16s on16 200
Roff16 off16s off16 200
Von17 on17s 0 dc 0 pwl(0 {vdd*lb17} {tsw} {vdd*lb17} {tsw+30p} {vdd*la17})
Voff17 off17s 0 dc 0 pwl(0 {vdd-vdd*lb17} {tsw} {vdd-vdd*lb17} {tsw+30p} {vdd-vdd*la17})
Ron17 on17s on17 200
Roff17 off17s off17 200
Von18 on18s 0 dc 0 pwl(0 {vdd*lb18} {tsw} {vdd*lb18} {tsw+30p} {vdd*la18})
Voff18 off18s 0 dc 0 pwl(0 {vdd-vdd*lb18} {tsw} {vdd-vdd*lb18} {tsw+30p} {vdd-vdd*la18})
Ron18 on18s on18 200
Roff18 off18s off18 200
Von19 on19s 0 dc 0 pwl(0 {vdd*lb19} {tsw} {vdd*lb19} {tsw+30p} {vdd*la19})
Voff19 off19s 0 dc 0 pwl(0 {vdd-vdd*lb19} {tsw} {vdd-vdd*lb19} {tsw+30p} {vdd-vdd*la19})
Ron19 on19s on19 200
Roff19 off19s off19 200
Von20 on20s 0 dc 0 pwl(0 {vdd*lb20} {tsw} {vdd*lb20} {tsw+30p} {vdd*la20})
Voff20 off20s 0 dc 0 pwl(0 {vdd-vdd*lb20} {tsw} {vdd-vdd*lb20} {tsw+30p} {vdd-vdd*la20})
Ron20 on20s on20 200
Roff20 off20s off20 200
Von21 on21s 0 dc 0 pwl(0 {vdd*lb21} {tsw} {vdd*lb21} {tsw+30p} {vdd*la21})
Voff21 off21s 0 dc 0 pwl(0 {vdd-vdd*lb21} {tsw} {vdd-vdd*lb21} {tsw+30p} {vdd-vdd*la21})
Ron21 on21s on21 200
Roff21 off21s off21 200
Von22 on22s 0 dc 0 pwl(0 {vdd*lb22} {tsw} {vdd*lb22} {tsw+30p} {vdd*la22})
Voff22 off22s 0 dc 0 pwl(0 {vdd-vdd*lb22} {tsw} {vdd-vdd*lb22} {tsw+30p} {vdd-vdd*la22})
Ron22 on22s on22 200
Roff22 off22s off22 200
Von23 on23s 0 dc 0 pwl(0 {vdd*lb23} {tsw} {vdd*lb23} {tsw+30p} {vdd*la23})
Voff23 off23s 0 dc 0 pwl(0 {vdd-vdd*lb23} {tsw} {vdd-vdd*lb23} {tsw+30p} {vdd-vdd*la23})
Ron23 on23s on23 200
Roff23 off23s off23 200
Von24 on24s 0 dc 0 pwl(0 {vdd*lb24} {tsw} {vdd*lb24} {tsw+30p} {vdd*la24})
Voff24 off24s 0 dc 0 pwl(0 {vdd-vdd*lb24} {tsw} {vdd-vdd*lb24} {tsw+30p} {vdd-vdd*la24})
Ron24 on24s on24 200
Roff24 off24s off24 200
Von25 on25s 0 dc 0 pwl(0 {vdd*lb25} {tsw} {vdd*lb25} {tsw+30p} {vdd*la25})
Voff25 off25s 0 dc 0 pwl(0 {vdd-vdd*lb25} {tsw} {vdd-vdd*lb25} {tsw+30p} {vdd-vdd*la25})
Ron25 on25s on25 200
Roff25 off25s off25 200
Von26 on26s 0 dc 0 pwl(0 {vdd*lb26} {tsw} {vdd*lb26} {tsw+30p} {vdd*la26})
Voff26 off26s 0 dc 0 pwl(0 {vdd-vdd*lb26} {tsw} {vdd-vdd*lb26} {tsw+30p} {vdd-vdd*la26})
Ron26 on26s on26 200
Roff26 off26s off26 200
Von27 on27s 0 dc 0 pwl(0 {vdd*lb27} {tsw} {vdd*lb27} {tsw+30p} {vdd*la27})
Voff27 off27s 0 dc 0 pwl(0 {vdd-vdd*lb27} {tsw} {vdd-vdd*lb27} {tsw+30p} {vdd-vdd*la27})
Ron27 on27s on27 200
Roff27 off27s off27 200
Von28 on28s 0 dc 0 pwl(0 {vdd*lb28} {tsw} {vdd*lb28} {tsw+30p} {vdd*la28})
Voff28 off28s 0 dc 0 pwl(0 {vdd-vdd*lb28} {tsw} {vdd-vdd*lb28} {tsw+30p} {vdd-vdd*la28})
Ron28 on28s on28 200
Roff28 off28s off28 200
Von29 on29s 0 dc 0 pwl(0 {vdd*lb29} {tsw} {vdd*lb29} {tsw+30p} {vdd*la29})
Voff29 off29s 0 dc 0 pwl(0 {vdd-vdd*lb29} {tsw} {vdd-vdd*lb29} {tsw+30p} {vdd-vdd*la29})
Ron29 on29s on29 200
Roff29 off29s off29 200
Von30 on30s 0 dc 0 pwl(0 {vdd*lb30} {tsw} {vdd*lb30} {tsw+30p} {vdd*la30})
Voff30 off30s 0 dc 0 pwl(0 {vdd-vdd*lb30} {tsw} {vdd-vdd*lb30} {tsw+30p} {vdd-vdd*la30})
Ron30 on30s on30 200
Roff30 off30s off30 200
Von31 on31s 0 dc 0 pwl(0 {vdd*lb31} {tsw} {vdd*lb31} {tsw+30p} {vdd*la31})
Voff31 off31s 0 dc 0 pwl(0 {vdd-vdd*lb31} {tsw} {vdd-vdd*lb31} {tsw+30p} {vdd-vdd*la31})
Ron31 on31s on31 200
Roff31 off31s off31 200
Von32 on32s 0 dc 0 pwl(0 {vdd*lb32} {tsw} {vdd*lb32} {tsw+30p} {vdd*la32})
Voff32 off32s 0 dc 0 pwl(0 {vdd-vdd*lb32} {tsw} {vdd-vdd*lb32} {tsw+30p} {vdd-vdd*la32})
Ron32 on32s on32 200
Roff32 off32s off32 200
Von33 on33s 0 dc 0 pwl(0 {vdd*lb33} {tsw} {vdd*lb33} {tsw+30p} {vdd*la33})
Voff33 off33s 0 dc 0 pwl(0 {vdd-vdd*lb33} {tsw} {vdd-vdd*lb33} {tsw+30p} {vdd-vdd*la33})
Ron33 on33s on33 200
Roff33 off33s off33 200
Von34 on34s 0 dc 0 pwl(0 {vdd*lb34} {tsw} {vdd*lb34} {tsw+30p} {vdd*la34})
Voff34 off34s 0 dc 0 pwl(0 {vdd-vdd*lb34} {tsw} {vdd-vdd*lb34} {tsw+30p} {vdd-vdd*la34})
Ron34 on34s on34 200
Roff34 off34s off34 200
Von35 on35s 0 dc 0 pwl(0 {vdd*lb35} {tsw} {vdd*lb35} {tsw+30p} {vdd*la35})
Voff35 off35s 0 dc 0 pwl(0 {vdd-vdd*lb35} {tsw} {vdd-vdd*lb35} {tsw+30p} {vdd-vdd*la35})
Ron35 on35s on35 200
Roff35 off35s off35 200
Von36 on36s 0 dc 0 pwl(0 {vdd*lb36} {tsw} {vdd*lb36} {tsw+30p} {vdd*la36})
Voff36 off36s 0 dc 0 pwl(0 {vdd-vdd*lb36} {tsw} {vdd-vdd*lb36} {tsw+30p} {vdd-vdd*la36})
Ron36 on36s on36 200
Roff36 off36s off36 200
Von37 on37s 0 dc 0 pwl(0 {vdd*lb37} {tsw} {vdd*lb37} {tsw+30p} {vdd*la37})
Voff37 off37s 0 dc 0 pwl(0 {vdd-vdd*lb37} {tsw} {vdd-vdd*lb37} {tsw+30p} {vdd-vdd*la37})
Ron37 on37s on37 200
Roff37 off37s off37 200
Von38 on38s 0 dc 0 pwl(0 {vdd*lb38} {tsw} {vdd*lb38} {tsw+30p} {vdd*la38})
Voff38 off38s 0 dc 0 pwl(0 {vdd-vdd*lb38} {tsw} {vdd-vdd*lb38} {tsw+30p} {vdd-vdd*la38})
Ron38 on38s on38 200
Roff38 off38s off38 200
Von39 on39s 0 dc 0 pwl(0 {vdd*lb39} {tsw} {vdd*lb39} {tsw+30p} {vdd*la39})
Voff39 off39s 0 dc 0 pwl(0 {vdd-vdd*lb39} {tsw} {vdd-vdd*lb39} {tsw+30p} {vdd-vdd*la39})
Ron39 on39s on39 200
Roff39 off39s off39 200
Von40 on40s 0 dc 0 pwl(0 {vdd*lb40} {tsw} {vdd*lb40} {tsw+30p} {vdd*la40})
Voff40 off40s 0 dc 0 pwl(0 {vdd-vdd*lb40} {tsw} {vdd-vdd*lb40} {tsw+30p} {vdd-vdd*la40})
Ron40 on40s on40 200
Roff40 off40s off40 200
Von41 on41s 0 dc 0 pwl(0 {vdd*lb41} {tsw} {vdd*lb41} {tsw+30p} {vdd*la41})
Voff41 off41s 0 dc 0 pwl(0 {vdd-vdd*lb41} {tsw} {vdd-vdd*lb41} {tsw+30p} {vdd-vdd*la41})
Ron41 on41s on41 200
Roff41 off41s off41 200
Von42 on42s 0 dc 0 pwl(0 {vdd*lb42} {tsw} {vdd*lb42} {tsw+30p} {vdd*la42})
Voff42 off42s 0 dc 0 pwl(0 {vdd-vdd*lb42} {tsw} {vdd-vdd*lb42} {tsw+30p} {vdd-vdd*la42})
Ron42 on42s on42 200
Roff42 off42s off42 200

Xbank ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14
+ off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27 off28 off29
+ off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41 off42
+ vdd 0 fine_bank

.option method=trap
.control
set num_threads=1
let freq = 4e9
let cap = vector(65)
let gdiff = vector(65)
let vhigh = @rpvdd[resistance]

* bank units by kind (0 to 2 fine bits 0 to 2, 3 to 9 thermometer units 0 to 6 of
* fine bits 3 to 5, 10 prop) and by coarse group (0 is the base group)
compose unit_kinds values 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 10
compose unit_groups values 0 0 0 0 0 0 0 0 0 0 0 3 3 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5 5 5 5

* sweep every fine code, then prop alone
let k = 0
while k < 65
  let code = k
  let pv = 0
  if k = 64
    let code = 0
    let pv = vhigh
  end
  let unit = 0
  while unit < 43
    let kind = unit_kinds[unit]
    let group = unit_groups[unit]
    let live = pv / vhigh
    if kind < 3
      let live = floor(code / 2^kind) - 2 * floor(code / 2^(kind + 1))
    end
    if kind > 2 and kind < 10
      let live = min(max(floor(code / 8) - (kind - 3), 0), 1)
    end
    if group > 0
      let live = live * (floor(band / 2^group) - 2 * floor(band / 2^(group + 1)))
    end
    let on_level = vhigh * live
    let off_level = vhigh - on_level
    alter von$&unit dc = $&on_level
    alter voff$&unit dc = $&off_level
    let unit = unit + 1
  end
  ac lin 1 4e9 4e9
  let ydiff = (i(vtb) - i(vta))/2
  set acplot = $curplot
  setplot const
  let cap[k] = imag({$acplot}.ydiff)/(2*pi*freq)
  let gdiff[k] = real({$acplot}.ydiff)
  destroy $acplot
  let k = k + 1
end

* weights and steps
let c0 = cap[0]
let ct = @rpctank[resistance]*1e-15
let out_c_fixed = c0*1e15
echo "c_fixed_ff = $&out_c_fixed"
let w = cap[1] - c0
let out_w_f0 = w*1e15
echo "w_f0_ff = $&out_w_f0"
let w = cap[2] - c0
let out_w_f1 = w*1e15
echo "w_f1_ff = $&out_w_f1"
let w = cap[4] - c0
let out_w_f2 = w*1e15
echo "w_f2_ff = $&out_w_f2"
let w = cap[8] - c0
let out_w_f3 = w*1e15
echo "w_f3_ff = $&out_w_f3"
let w = cap[16] - c0
let out_w_f4 = w*1e15
echo "w_f4_ff = $&out_w_f4"
let w = cap[32] - c0
let out_w_f5 = w*1e15
echo "w_f5_ff = $&out_w_f5"
let w = cap[64] - c0
let out_w_prop = w*1e15
echo "w_prop_ff = $&out_w_prop"
let out_prop = w/ct*1e6
echo "prop_ppm = $&out_prop"
let steps = cap[1,63] - cap[0,62]
let out_step = (cap[63]-c0)/63/ct*1e6
echo "step_ppm = $&out_step"
let out_step_min = vecmin(steps)/ct*1e6
echo "step_min_ppm = $&out_step_min"
let out_step_max = vecmax(steps)/ct*1e6
echo "step_max_ppm = $&out_step_max"

* parallel resistance at 4 GHz, differential
let out_rp_code0 = 1/gdiff[0]/1e3
echo "rp_code0_kohm = $&out_rp_code0"
let out_rp_code63 = 1/gdiff[63]/1e3
echo "rp_code63_kohm = $&out_rp_code63"

* thin-oxide check on every plate node and switch, from the end of the swing
* ramp; gates sit at 0 or vdd, so a node's own extremes bound its gate voltage
let tend = (@rpstop[resistance]-1)*1e-9
if tend > 0
  tran 5p $&tend 0 5p
  let vmax = 0
  let vmin = 10
  let vds = 0
  * the extracted bank is flat, its plates named xu0_nat where the schematic has xu0.nat
  foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42
    if bank_flat = 1
      let at = v(xbank.xu{$u}_nat)
      let ab = v(xbank.xu{$u}_nab)
      let bt = v(xbank.xu{$u}_nbt)
      let bb = v(xbank.xu{$u}_nbb)
    else
      let at = v(xbank.xu{$u}.nat)
      let ab = v(xbank.xu{$u}.nab)
      let bt = v(xbank.xu{$u}.nbt)
      let bb = v(xbank.xu{$u}.nbb)
    end
    let late = time ge 6n
    let vmax = max(vmax, max(max(vecmax(at*late), vecmax(ab*late)), max(vecmax(bt*late), vecmax(bb*late))))
    let vmin = min(vmin, min(min(vecmin(at+10*(1-late)), vecmin(ab+10*(1-late))), min(vecmin(bt+10*(1-late)), vecmin(bb+10*(1-late)))))
    let vds = max(vds, max(vecmax(abs(at-ab)*late), vecmax(abs(bt-bb)*late)))
  end
  let vworst = max(vds, max(vmax, vhigh - vmin))
  echo "v_node_max = $&vmax"
  echo "v_node_min = $&vmin"
  echo "v_switch_across = $&vds"
  echo "v_lv_worst = $&vworst"
end
.endc
.end
