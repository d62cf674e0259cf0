* cross-coupled npn oscillator core
.subckt osc_core ta tb vb c5 c4 vdda vss

* switching pair
XQa ta basea tail vss npn13G2 Nx=4 ; 2.5 mA mean and 6 mA peak stay under the peak-fT current
XQb tb baseb tail vss npn13G2 Nx=4 ; matches XQa

* base coupling from the opposite collector
XCca basea tb cap_cmim w=8.9u l=8.9u ; 120 fF against about 200 fF from base to ground
XCcb baseb ta cap_cmim w=8.9u l=8.9u ; matches XCca

* base divider
XCda basea vss cap_cmim w=9.25u l=9.25u ; 130 fF, 0.38 of the tank swing at the base keeps Vbc under 0.56 V at typ
XCdb baseb vss cap_cmim w=9.25u l=9.25u ; matches XCda

* base bias
XRba vb basea vss rppd w=1u l=19u ; 5 kohm, under 1 % of tank loss through the divider
XRbb vb baseb vss rppd w=1u l=19u ; matches XRba

* band-dependent tail
* The low-capacitance bands have the highest tank resistance, so coarse bits 5
* and 4 add tail segments and the bands run on 0.7, 0.8, 0.9 and 1.0 of the full
* current. This holds the pair's Vce and Vbc within the kit's limits.
XRtail tail vss vss rppd w=20u l=10.5u ; 140 ohm, 3.5 mA from vb = 1.28 V in bands 0 to 15
XRtail5 tail tail5 vss rppd w=10u l=17.65u ; 466 ohm plus XMtail5 gives 0.2 of the full current
XMtail5 tail5 c5 vss vss sg13_lv_nmos w=28u l=0.13u ng=14 as=6.2p ad=6.2p ps=42u pd=42u ; 24 ohm at typ, 5 % of its segment
XRtail4 tail tail4 vss rppd w=5u l=17.65u ; 932 ohm plus XMtail4 gives 0.1 of the full current
XMtail4 tail4 c4 vss vss sg13_lv_nmos w=14u l=0.13u ng=7 as=3.1p ad=3.1p ps=21u pd=21u ; 47 ohm at typ, 5 % of its segment

* local decoupling
XCvb vb vss cap_cmim w=20u l=20u ; 0.6 pF shunts the tail's 2f ripple on vb
XCvdda vdda vss cap_cmim w=30u l=30u ; 1.35 pF next to the centre tap

* wire loads
XWta ta vss cparasitic c=10f
XWtb tb vss cparasitic c=10f
XWbasea basea vss cparasitic c=3f
XWbaseb baseb vss cparasitic c=3f
XWtail tail vss cparasitic c=5f
XWtail5 tail5 vss cparasitic c=2f
XWtail4 tail4 vss cparasitic c=2f
.ends osc_core
