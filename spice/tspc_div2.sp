* TSPC divide-by-2
.subckt tspc_div2 clk q vdd vss

* sample qb while clk is low
XP1 n1 qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; two-high stack, divides up to 4.5 GHz at ss
XP2 x clk n1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches XP1 in the stack
XN1 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; single device, light load on qb

* precharge y, evaluate while clk is high
XP3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharges y in the low half cycle
XN2 y x n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; stacked pull-down sets the clk-to-q delay
XN3 n2 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; matches XN2 in the stack

* drive qb, hold it while clk is low
XP4 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives qb, its feedback and the output inverter
XN4 qb clk n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; clocked stack with XN5
XN5 n3 y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; matches XN4 in the stack

* buffer q for four flip-flop clocks
XP6 qd qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; fanout of three, keeps qb light
XN6 qd qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; fanout of three, keeps qb light
XP7 q qd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 35 ps edge into four flip-flop clocks and wire
XN7 q qd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u ; 35 ps edge into four flip-flop clocks and wire

* add wire loads
Xw1 x vss cparasitic c=1f
Xw2 y vss cparasitic c=1f
Xw3 qb vss cparasitic c=1.5f
Xw4 qd vss cparasitic c=1f
.ends tspc_div2
