* CML to CMOS clock buffer
.subckt cml_cmos_buf ip in ib clk_out vdda vdd vss

* tail reference
XMref ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 100 uA, same unit as the tail
Xdec ib vss cap_cmim w=10u l=10u ; 0.15 pF holds the tail gate

* npn input stage
XQp bn ip et vss npn13G2 Nx=1 ; 0.5 mA, light load on the divider
XQn bp in et vss npn13G2 Nx=1 ; matches XQp
XRp vdda bp vss rppd w=2u l=6u ; 0.8 kohm, 0.4 V swing at typ, the most the hot corner allows
XRn vdda bn vss rppd w=2u l=6u ; matches XRp
XMt et ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror ratio 5 of ib

* coupling to 1.2 V
XCp bp xp cap_cmim w=11.5u l=11.5u ; 0.2 pF against about 45 fF of inverter input with its Miller part
XCn bn xn cap_cmim w=11.5u l=11.5u ; matches XCp

* self-biased first inverters
XN1p yp xp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=10.72u pd=5.52u ; 0.3 mA from 0.14 V of overdrive slews yp at 15 mV/ps
XP1p yp xp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=18.72u pd=9.52u ; twice XN1p for a mid-rail trip point
XRfp yp xp vss rhigh w=0.5u l=2.5u ; 7.7 kohm bias feedback, settles the trip point in about 1 ns
XN1n yn xn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=10.72u pd=5.52u ; matches XN1p
XP1n yn xn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=18.72u pd=9.52u ; matches XP1p
XRfn yn xn vss rhigh w=0.5u l=2.5u ; matches XRfp

* second inverters
XN2p zp yp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; fanout 2 from the first stage, same trip point
XP2p zp yp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice XN2p
XN2n zn yn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches XN2p
XP2n zn yn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches XP2p

* output drivers
XN3p wp zp vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=10.72u pd=5.52u ; fanout 2
XP3p wp zp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=18.72u pd=9.52u ; twice XN3p
XN3n wn zn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=10.72u pd=5.52u ; balances the zn load
XP3n wn zn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=18.72u pd=9.52u ; matches XP3p
XN4 clk_out wp vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.9p ad=1.52p ps=20.5u pd=11u ; fanout 2 into 60 fF of wire and flip-flop clock
XP4 clk_out wp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=37u pd=19u ; twice XN4

* wire loads
Xw1 bp vss cparasitic c=2f
Xw2 bn vss cparasitic c=2f
Xw3 et vss cparasitic c=1f
Xw4 xp vss cparasitic c=1f
Xw5 xn vss cparasitic c=1f
Xw6 yp vss cparasitic c=1f
Xw7 yn vss cparasitic c=1f
Xw8 zp vss cparasitic c=1.5f
Xw9 zn vss cparasitic c=1.5f
Xw10 wp vss cparasitic c=2f
Xw11 wn vss cparasitic c=2f
Xw12 clk_out vss cparasitic c=2f
.ends cml_cmos_buf
