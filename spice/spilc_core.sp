* spilc analog core
.subckt spilc_core ref rst_n en c5 c4 c3 c2 c1 c0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33
+ on34 on35 on36 on37 on38 on39 on40 on41 on42 off0 off1 off2 off3 off4 off5 off6 off7 off8 off9
+ off10 off11 off12 off13 off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25
+ off26 off27 off28 off29 off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41
+ off42 early ref_clk s3 s2 s1 s0 div clk_out vdd vdda vss

* tank
Xcoil ta tb vdda vss coil
Xosc ta tb vb c5 c4 vdda vss osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd vss coarse_bank
Xfine ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20
+ on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39
+ on40 on41 on42 off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14
+ off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27 off28 off29 off30
+ off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41 off42 vdd vss fine_bank

* divider chain
Xcml ta tb cml_p cml_n ib_div vdda vss cml_div2
Xbuf cml_p cml_n ib_buf clk_out vdda vdd vss cml_cmos_buf
Xtspc clk_out q1g vdd vss tspc_div2
Xdiv q1g rst_n s3 s2 s1 s0 div vdd vss div8

* reference path, detector and bias
Xref ref ref_det ref_clk vdd vss ref_buf
Xbbpd ref_det div early vdd vss bbpd
Xbias vdda vss en ib_div ib_buf vb cgm_bias

* routes between blocks
Xwta ta vss cparasitic c=4f ; tank bus from coil to the divider taps
Xwtb tb vss cparasitic c=4f ; tank bus from coil to the divider taps
Xwcp cml_p vss cparasitic c=3f ; 30 um CML pair to the buffer
Xwcn cml_n vss cparasitic c=3f ; 30 um CML pair to the buffer
Xwclk clk_out vss cparasitic c=50f ; clock output route to the SoC
Xwib1 ib_div vss cparasitic c=5f ; bias route
Xwib2 ib_buf vss cparasitic c=5f ; bias route
Xwvb vb vss cparasitic c=5f ; bias route
.ends spilc_core
