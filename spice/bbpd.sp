* Sense-amplifier bang-bang phase detector
.subckt bbpd ref div early vdd vss

* buffer ref to the sampler clock
XPr1 ra ref vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak, only restores ra between edges
XNr1 ra ref vss vss sg13_lv_nmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; low threshold offsets the slow-edge delay, long against mismatch
XPr2 clk ra vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=4 as=1.457p ad=1.045p ps=10.37u pd=7.02u ; its clock edge sets how the offset moves from fast to slow
XNr2 clk ra vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak, high threshold offsets the slow ra edge

* buffer div as ref is, with the replica between the stages
* The replica inverts div, so XNd2 drives dn and the complement drives dp.
* da carries about three times the ra load on purpose. The low first-stage threshold
* detects div8's slow edge (170 to 330 ps) early, and the extra load takes that back.
XPd1 da div vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of XPr1
XNd1 da div vss vss sg13_lv_nmos w=20u l=0.2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; copy of XNr1
XPx xa da vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; delay equals the sampler aperture, minimum length to track it
XPxd vdd da vdd vdd sg13_lv_pmos w=21.5u l=0.13u ng=4 as=5.697p ad=4.085p ps=34.37u pd=23.02u ; extra da load, centres the offset for div8's slow edge
XNx xa da vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of XNr2
XPd2 dn xa vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; its load on xa trims the offset to zero
XNd2 dn xa vss vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u ; pulls dn down on the div edge

* invert dn for the complement
XPc dp dn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; drives the XN1 gate alone
XNc dp dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the XN1 gate alone

* copy the div side loads onto the ref side
XPrc rc clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; copy of XPc
XNrc rc clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of XNc
XNri1 vss clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; copy of the XN2 gate
XNri2 vss rc vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; copy of the XN1 gate

* copy the sampler clock load onto dn
XNdt vss dn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; copy of the tail gate
XNdb vss dn vss vss sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; copy of the two bypass gates
XPdr vdd dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the four reset gates

* sample dp against dn, dp high sets early
* The bypass pair keeps the latch regenerating after div swaps the inputs.
XNt cs clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; tail, its aperture tracks the replica best from slow to fast
XN1 x1 dp cs vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; input pair, 6 mV sigma Vt
XN2 x2 dn cs vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; input pair, 6 mV sigma Vt
XN3 on op x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; regenerates within 120 ps
XN4 op on x2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; regenerates within 120 ps
XP3 on op vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; regenerates within 120 ps
XP4 op on vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; regenerates within 120 ps
XNb1 x1 clk cs vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, keeps a pull-down when the inputs swap
XNb2 x2 clk cs vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak and long, keeps a pull-down when the inputs swap
XPs1 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset in 4 ns, small clock load
XPs2 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset in 4 ns, small clock load
XPs3 x1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset in 4 ns, small clock load
XPs4 x2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset in 4 ns, small clock load

* buffer the sampler outputs from the latch
* The latch gates loaded on and op by its own state, so the last decision biased the next.
Xbn sn on vdd vss sg13g2_inv_1 ; smallest kit inverter, a light and fixed load on on
Xbp sp op vdd vss sg13g2_inv_1 ; matches Xbn

* hold the decision in a NOR latch
Xs sqb sn sq vdd vss sg13g2_nor2_1 ; smallest kit NOR, the latch only holds
Xr sq sp sqb vdd vss sg13g2_nor2_1 ; matches Xs

* drive early, with a balancing dummy
Xo early sqb vdd vss sg13g2_inv_1 ; drives the capture flop and its route
Xod eq sq vdd vss sg13g2_inv_1 ; matches Xo so both latch nodes see the same load

* add wire loads
Xw1 ra vss cparasitic c=1f
Xw2 da vss cparasitic c=1f
Xw3 xa vss cparasitic c=1f
Xw4 clk vss cparasitic c=3f
Xw5 dp vss cparasitic c=3f
Xw6 dn vss cparasitic c=2f
Xw7 rc vss cparasitic c=2f
Xw8 cs vss cparasitic c=1f
Xw9 x1 vss cparasitic c=0.5f
Xw10 x2 vss cparasitic c=0.5f
Xw11 on vss cparasitic c=1f
Xw12 op vss cparasitic c=1f
Xw13 eq vss cparasitic c=1f
Xw14 sn vss cparasitic c=1f
Xw15 sp vss cparasitic c=1f
.ends bbpd
