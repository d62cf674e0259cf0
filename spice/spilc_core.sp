* spilc analog core
.subckt spilc_core ref rst_n en c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 prop early s3 s2 s1 s0 div
+ clk_out vdd vdda vss

* tank
Xcoil ta tb vdda vss coil
Xosc ta tb vb vdda vss osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd vss coarse_bank
Xfine ta tb f5 f4 f3 f2 f1 f0 prop c5 c4 c3 vdd vss fine_bank

* divider chain
Xcml ta tb cml_p cml_n ib_div vdda vss cml_div2
Xbuf cml_p cml_n ib_buf clk_out vdda vdd vss cml_cmos_buf
Xtspc clk_out q1g vdd vss tspc_div2
Xdiv q1g rst_n s3 s2 s1 s0 div vdd vss div8

* detector and bias
Xbbpd ref div early vdd vss bbpd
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
