fine bank units alone at 4 GHz
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

* hand vdd to the control section
Rpvdd pvdd 0 {vdd}

* supplies
Vdd vdd 0 {vdd}

* Hold both tank nodes at vdda like the coil's centre tap, with a
* differential drive of 1 V. The admittance takes the mean of both sides'
* currents, because a unit's bias is not the same on both sides.
Vta ta 0 dc {vdda} ac 0.5
Vtb tb 0 dc {vdda} ac 0.5 180

* unit lines, every unit dead
Von0 on0 0 dc 0
Voff0 off0 0 dc {vdd}
Von1 on1 0 dc 0
Voff1 off1 0 dc {vdd}
Von2 on2 0 dc 0
Voff2 off2 0 dc {vdd}
Von3 on3 0 dc 0
Voff3 off3 0 dc {vdd}
Von4 on4 0 dc 0
Voff4 off4 0 dc {vdd}
Von5 on5 0 dc 0
Voff5 off5 0 dc {vdd}
Von6 on6 0 dc 0
Voff6 off6 0 dc {vdd}
Von7 on7 0 dc 0
Voff7 off7 0 dc {vdd}
Von8 on8 0 dc 0
Voff8 off8 0 dc {vdd}
Von9 on9 0 dc 0
Voff9 off9 0 dc {vdd}
Von10 on10 0 dc 0
Voff10 off10 0 dc {vdd}
Von11 on11 0 dc 0
Voff11 off11 0 dc {vdd}
Von12 on12 0 dc 0
Voff12 off12 0 dc {vdd}
Von13 on13 0 dc 0
Voff13 off13 0 dc {vdd}
Von14 on14 0 dc 0
Voff14 off14 0 dc {vdd}
Von15 on15 0 dc 0
Voff15 off15 0 dc {vdd}
Von16 on16 0 dc 0
Voff16 off16 0 dc {vdd}
Von17 on17 0 dc 0
Voff17 off17 0 dc {vdd}
Von18 on18 0 dc 0
Voff18 off18 0 dc {vdd}
Von19 on19 0 dc 0
Voff19 off19 0 dc {vdd}
Von20 on20 0 dc 0
Voff20 off20 0 dc {vdd}
Von21 on21 0 dc 0
Voff21 off21 0 dc {vdd}
Von22 on22 0 dc 0
Voff22 off22 0 dc {vdd}
Von23 on23 0 dc 0
Voff23 off23 0 dc {vdd}
Von24 on24 0 dc 0
Voff24 off24 0 dc {vdd}
Von25 on25 0 dc 0
Voff25 off25 0 dc {vdd}
Von26 on26 0 dc 0
Voff26 off26 0 dc {vdd}
Von27 on27 0 dc 0
Voff27 off27 0 dc {vdd}
Von28 on28 0 dc 0
Voff28 off28 0 dc {vdd}
Von29 on29 0 dc 0
Voff29 off29 0 dc {vdd}
Von30 on30 0 dc 0
Voff30 off30 0 dc {vdd}
Von31 on31 0 dc 0
Voff31 off31 0 dc {vdd}
Von32 on32 0 dc 0
Voff32 off32 0 dc {vdd}
Von33 on33 0 dc 0
Voff33 off33 0 dc {vdd}
Von34 on34 0 dc 0
Voff34 off34 0 dc {vdd}
Von35 on35 0 dc 0
Voff35 off35 0 dc {vdd}
Von36 on36 0 dc 0
Voff36 off36 0 dc {vdd}
Von37 on37 0 dc 0
Voff37 off37 0 dc {vdd}
Von38 on38 0 dc 0
Voff38 off38 0 dc {vdd}
Von39 on39 0 dc 0
Voff39 off39 0 dc {vdd}
Von40 on40 0 dc 0
Voff40 off40 0 dc {vdd}
Von41 on41 0 dc 0
Voff41 off41 0 dc {vdd}
Von42 on42 0 dc 0
Voff42 off42 0 dc {vdd}

Xbank ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14
+ off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27 off28 off29
+ off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41 off42
+ vdd 0 fine_bank

.control
let vhigh = @rpvdd[resistance]
let freq = 4e9

* every unit dead
ac lin 1 4e9 4e9
let ydiff = (i(vtb) - i(vta))/2
set acplot = $curplot
setplot const
let cdead = imag({$acplot}.ydiff)/(2*pi*freq)
let gdead = real({$acplot}.ydiff)
destroy $acplot
let out = cdead*1e15
echo dead_cap_ff = $&out
let out = gdead*1e6
echo dead_g_us = $&out

* each unit live alone: its capacitance and conductance over the dead bank
let unit = 0
while unit < 43
  alter von$&unit dc = $&vhigh
  alter voff$&unit dc = 0
  ac lin 1 4e9 4e9
  let ydiff = (i(vtb) - i(vta))/2
  set acplot = $curplot
  setplot const
  let out = (imag({$acplot}.ydiff)/(2*pi*freq) - cdead)*1e15
  echo unit_cap_ff_$&unit = $&out
  let out = (real({$acplot}.ydiff) - gdead)*1e6
  echo unit_g_us_$&unit = $&out
  destroy $acplot
  alter von$&unit dc = 0
  alter voff$&unit dc = $&vhigh
  let unit = unit + 1
end
.endc
.end
