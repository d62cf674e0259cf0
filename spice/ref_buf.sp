* Reference input path
.subckt ref_buf ref ref_det ref_clk vdd vss

* restore the pin edge
XP1 r1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; provisional
XN1 r1 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; provisional
XP2 r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; provisional
XN2 r2 r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; provisional

* copy of div8_drive
XPa mid r2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of div8_drive
XNa mid r2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of div8_drive
XPb ref_det mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; copy of div8_drive
XNb ref_det mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of div8_drive

* drive the logic's clock
Xc1 c1 r2 vdd vss sg13g2_inv_1 ; provisional
Xc2 ref_clk c1 vdd vss sg13g2_inv_2 ; provisional

* add wire loads
Xw1 r1 vss cparasitic c=1f
Xw2 r2 vss cparasitic c=1f
Xwm mid vss cparasitic c=0.5f
Xwo ref_det vss cparasitic c=5f ; copy of div8_drive's net
Xwc ref_clk vss cparasitic c=10f ; route to the logic's clock tree
.ends ref_buf
