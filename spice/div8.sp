* Johnson divide-by-8
.subckt div8 clk rst_n s3 s2 s1 s0 div vdd vss

* count in a four-stage Johnson ring
X0 s0 n0 clk n3 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X1 s1 n1 clk s0 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X2 s2 n2 clk s1 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X3 s3 n3 clk s2 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin

* drive the detector on a net of its own
Xdrive s3 div vdd vss div8_drive

* add wire loads
Xw1 clk vss cparasitic c=8f ; clock spine to four flip-flops and its route from tspc_div2
Xw2 n3 vss cparasitic c=1f
Xw3 s0 vss cparasitic c=1.5f
Xw4 s1 vss cparasitic c=1.5f
Xw5 s2 vss cparasitic c=1.5f
Xw6 s3 vss cparasitic c=1.5f
.ends div8

* Detector driver and its net
* The reference path holds an exact copy, so that both detector pins see the same edge.
.subckt div8_drive in out vdd vss
XPa mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; isolates the flip-flop, a third of XPb
XNa mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; isolates the flip-flop, rise and fall matched
XPb out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 50 ps edge at slow into the detector pin
XNb out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the rise of XPb at slow
Xwm mid vss cparasitic c=0.5f
Xwo out vss cparasitic c=5f ; short route to the detector pin
.ends div8_drive
