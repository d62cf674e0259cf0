* Johnson divide-by-8
.subckt div8 clk rst_n s3 s2 s1 s0 div vdd vss

* invert the clock for all four flip-flops
* clkb lags clk by up to 65 ps at slow, so each pair of transmission gates
* conducts together that long at every edge; the ring still counts with three
* times that lag.
XPc clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one inverter for all sixteen clkb gates
XNc clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rise and fall matched, clkb within 65 ps of clk at slow

* count in a four-stage Johnson ring
* The last flip-flop's q3 feeds div8_drive alone. Its qn closes the ring, and
* its slave node drives the s3 line, so no logic load reaches the detector path.
X0 n3 clk clkb rst_n s0 n0 sl0 vdd vss div8_flop
X1 s0 clk clkb rst_n s1 n1 sl1 vdd vss div8_flop
X2 s1 clk clkb rst_n s2 n2 sl2 vdd vss div8_flop
X3 s2 clk clkb rst_n q3 n3 sl3 vdd vss div8_flop

* drive the s3 line
XPs s3 sl3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives the s3 line and its logic pin
XNs s3 sl3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the s3 line and its logic pin

* drive the detector on a net of its own
Xdrive q3 div vdd vss div8_drive

* add wire loads
Xw1 clk vss cparasitic c=6f ; spine over four flip-flops half the kit's width, and its route from tspc_div2
Xw2 clkb vss cparasitic c=3f
Xw3 s0 vss cparasitic c=1.5f
Xw4 s1 vss cparasitic c=1.5f
Xw5 s2 vss cparasitic c=1.5f
Xw6 s3 vss cparasitic c=1.5f
Xw7 q3 vss cparasitic c=0.5f ; short hop to div8_drive
Xw8 n3 vss cparasitic c=1.5f ; feedback across the ring
Xw9 rst_n vss cparasitic c=3f ; reset spine over four flip-flops
.ends div8

* Static flip-flop with reset
* Series and shared diffusions carry half of a 0.38 um strip on each side.
.subckt div8_flop d clk clkb rst_n q qn s vdd vss

* sample d while clk is low
XNi m clkb d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.68u ; light load on the stage before, m settles in the low half
XPi m clk d vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.68u ; light load on the stage before, m settles in the low half

* invert m, forced high by reset
XPm1 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; drives s through XNt and XPt
XPm2 mb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; drives s through XNt and XPt
XNm1 mb m xm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u ; stacked, matches the rise of XPm1
XNm2 xm rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; stacked, matches the rise of XPm1

* hold m while clk is high
XPf mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; holds m only
XNf mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; holds m only
XNh m clk mf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.53u ; holds m only, light clock load
XPh m clkb mf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.53u ; holds m only, light clock load

* pass mb to the slave while clk is high
XNt s clk mb vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.0855p ps=1.58u pd=0.83u ; writes s within 120 ps of clk at slow
XPt s clkb mb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; wider, passes the rise of s that waits for clkb

* drive q
XPq q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives div8_drive or a state line and the next flip-flop
XNq q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong fall offsets the late rise of s

* invert q into qn, forced high by reset
XPn1 qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; closes the slave loop within a 220 ps clock high at slow
XPn2 qn rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u ; closes the slave loop within a 220 ps clock high at slow
XNn1 qn q xs vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.171p ad=0.306p ps=1.28u pd=2.48u ; stacked, drives the ring's feedback from the last flip-flop
XNn2 xs rst_n vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.171p ps=2.48u pd=1.28u ; stacked, drives the ring's feedback from the last flip-flop

* hold s from qn while clk is low
XNk s clkb qn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.53u ; holds s only, light clock load
XPk s clk qn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.53u ; holds s only, light clock load

* add wire loads
Xw1 m vss cparasitic c=0.3f
Xw2 mb vss cparasitic c=0.5f
Xw3 mf vss cparasitic c=0.3f
Xw4 s vss cparasitic c=0.5f
Xw5 q vss cparasitic c=0.5f
Xw6 qn vss cparasitic c=0.3f
.ends div8_flop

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
