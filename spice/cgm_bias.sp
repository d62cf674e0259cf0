* constant-gm bias
.subckt cgm_bias vdda vss en ib_div ib_buf vb

* delta-Vbe core, 25 uA at 27 C
* Self-heating is off on the four npn devices here. They rise under 1 K at 25 to 70 uA, and
* their thermal nodes stall the operating point search at -40 C.
XQ1 nb nb vss vss npn13G2 Nx=1 selft=0 ; unit emitter
XQ2 pg nb e2 vss npn13G2 Nx=8 selft=0 ; area ratio 8 sets Vt*ln(8) across XRcore
XRcore e2 vss vss rppd w=1u l=8u ; 2.1 kohm, 54 mV at 25 uA
XP1 nb pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=1 as=9.6p ad=8.6p ps=44u pd=38u ; 0.9 V gate drive at 25 uA leaves Vce for XQ2
XP2 pg pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=1 as=9.6p ad=8.6p ps=44u pd=38u ; matches XP1

* output currents
XPdiv ib_div pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=4 as=9.6p ad=8.6p ps=44u pd=38u ; 100 uA, four units
XPbuf ib_buf pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=4 as=9.6p ad=8.6p ps=44u pd=38u ; 100 uA, four units

* base bias, Vbe plus core current times XR1
XQ3 bs nb vss vss npn13G2 Nx=2 selft=0 ; 50 uA through XR1
XR1 vb bs vss rppd w=0.5u l=19u ; 10 kohm, 0.5 V above one Vbe gives 1.28 V at typ and lifts the pair's emitters
XQs vb bs vss vss npn13G2 Nx=2 selft=0 ; shunt replica takes what the load leaves, 70 uA at typ
XMp vb pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=6 as=9.6p ad=8.6p ps=44u pd=38u ; 150 uA feeds XQ3, up to 60 uA of base current and XQs
XCvb vb vss cap_cmim w=36u l=36u ; 2 pF, takes over from XQs above 0.2 GHz

* enable at vdda level
XMen dis en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outruns XMpu by 50 at 1.14 V
XMpu dis vss vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5 uA pull-up
XMip disb dis vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter to vdda
XMin disb dis vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter to vss

* off switches
XSpg pg disb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the mirror gate at vdda
XSnb nb dis vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the core off
XSvb vb dis vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls vb to vss
XSkick kick dis vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no start-up while off

* start-up
XMkp kick vss vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5 uA pull-up
XPs sense pg vdda vdda sg13_hv_pmos w=30u l=1u ng=6 m=1 as=9.6p ad=8.6p ps=44u pd=38u ; copies the core current
XMsd sense sense vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode for XMk
XMk kick sense vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sinks 25 uA, 50 times the pull-up, when the core runs
XMst pg kick vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few uA into the mirror diode until XMk takes kick low

* wire loads
Xw1 nb vss cparasitic c=2f
Xw2 pg vss cparasitic c=3f
Xw3 bs vss cparasitic c=1f
Xw4 vb vss cparasitic c=5f
Xw5 kick vss cparasitic c=1f
Xw6 sense vss cparasitic c=1f
.ends cgm_bias
