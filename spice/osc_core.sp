* cross-coupled npn oscillator core
.subckt osc_core ta tb vb vdda vss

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

* tail resistor
XRtail tail vss vss rppd w=20u l=4.45u ; 61 ohm, 5 mA at 3.95 GHz from vb = 1.10 V, 20 um wide for the current

* local decoupling
XCvb vb vss cap_cmim w=20u l=20u ; 0.6 pF shunts the tail's 2f ripple on vb
XCvdda vdda vss cap_cmim w=30u l=30u ; 1.35 pF next to the centre tap

* wire loads
XWta ta vss cparasitic c=10f
XWtb tb vss cparasitic c=10f
XWbasea basea vss cparasitic c=3f
XWbaseb baseb vss cparasitic c=3f
XWtail tail vss cparasitic c=5f
.ends osc_core
