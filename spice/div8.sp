* Johnson divide-by-8
.subckt div8 clk rst_n s3 s2 s1 s0 div vdd vss

* count in a four-stage Johnson ring
X0 s0 n0 clk n3 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X1 s1 n1 clk s0 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X2 s2 n2 clk s1 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin
X3 s3 n3 clk s2 rst_n vdd vss sg13g2_dfrbp_1 ; smallest kit flip-flop with reset, clk-to-q 260 ps at slow leaves 1.15 GHz margin

* buffer one bit to the detector
Xbuf div s3 vdd vss sg13g2_buf_2 ; drives the detector input and its 20 fF route

* add wire loads
Xw1 clk vss cparasitic c=8f ; clock spine to four flip-flops and its route from tspc_div2
Xw2 n3 vss cparasitic c=1f
Xw3 s0 vss cparasitic c=1.5f
Xw4 s1 vss cparasitic c=1.5f
Xw5 s2 vss cparasitic c=1.5f
Xw6 s3 vss cparasitic c=1.5f
Xw7 div vss cparasitic c=20f ; route to the detector
.ends div8
