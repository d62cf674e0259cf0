* Tank, divider load and kick of the oscillator transients
* tank
Xcoil ta tb ct 0 coil
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb c5 c4 vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank
Xfine ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27
+ on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41
+ on42
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13
+ off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27
+ off28 off29 off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41
+ off42
+ vdd 0 fine_bank

* divider on the tank
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2

* buffer input stand-in, 20 fF a side
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* kick start, about 40 mV differential
Ikick ta tb pulse(0 0.5m 20p 10p 10p 100p)

