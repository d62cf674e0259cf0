* Reference input path
.subckt ref_buf ref ref_det ref_clk vdd vss

* restore the pin edge with hysteresis
* A crystal oscillator's edge through a pad takes up to 2 ns, so noise near the
* threshold could switch a plain inverter twice. The feedback pair sets the
* thresholds near 0.44 and 0.78 V at typ, and the stacks conduct together only
* between them, which bounds the crowbar current of a slow edge.
XP1 p1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; outer pull-up, twice XN1 for a centred trip
XP2 sa ref p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inner pull-up, as XP1
XN2 sa ref n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inner pull-down, a pin load of a few fF
XN1 n1 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outer pull-down, as XN2
XN3 vdd sa n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to XN1, raises the rising threshold to 0.78 V at typ
XP3 vss sa p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to XP1, lowers the falling threshold to 0.44 V at typ

* drive the detector's copy as the flip-flop's output does
XPo rb sa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as div8_flop's q pull-up, so both copies see one input edge
XNo rb sa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as div8_flop's q pull-down

* copy of div8_drive and its net
* Every device and load below is div8_drive's own, so both detector pins see the same edge.
XPa mid rb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; copy of div8_drive's XPa
XNa mid rb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of div8_drive's XNa
XPb ref_det mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; copy of div8_drive's XPb
XNb ref_det mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of div8_drive's XNb
Xwm mid vss cparasitic c=0.5f
Xwo ref_det vss cparasitic c=5f ; copy of the short route to the detector pin

* drive the logic's clock from its own branch
XPk ref_clk sa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; clock tree root and route in 110 ps at slow
XNk ref_clk sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; falls as fast as XPk rises

* add wire loads
Xw1 sa vss cparasitic c=1f
Xw2 rb vss cparasitic c=1.5f ; as div8's flip-flop output net
Xw3 p1 vss cparasitic c=0.3f
Xw4 n1 vss cparasitic c=0.3f
.ends ref_buf
