* spilc analog core
.subckt spilc_core ref rst_n en c5 c4 c3 c2 c1 c0 early ref_clk s3 s2 s1 s0 div clk_out ta tb
+ vdd vdda vss

* tank
* The fine bank hangs on ta and tb beside the core, in the deck. ngspice leaves
* a subcircuit of more than 100 ports unconnected once the deck sets any
* parameter, and the bank's 86 lines would take the core past it.
Xcoil ta tb vdda vss coil
Xosc ta tb vb c5 c4 vdda vss osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd vss coarse_bank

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
