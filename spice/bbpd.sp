* Sense-amplifier bang-bang phase detector
.subckt bbpd ref div early vdd vss

* precharge both sides while both pins are low
* Each side's stack is the other's with the pins swapped, so both pins carry the same
* load. At 0.75 um the stacks left on and op 2 to 5 mV apart after the low half cycle
* at slow, set by the last decision, and the threshold moved by 0.2 ps with it.
XPq1 hp div vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; settles on in the low half cycle at slow and hot
XPq2 on ref hp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; matches XPq1 in the stack
XPq3 hn ref vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of XPq1 with the pins swapped
XPq4 op div hn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; copy of XPq2 with the pins swapped

* join x1 and x2 while both pins are low
* The winner's x node recharges later than the loser's through its cross-coupled
* device, and without this pair the threshold moved by 0.32 ps at typ with the
* last decision.
XPe1 xm ref x1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small pin load, settles x1 and x2 in the low half cycle
XPe2 xm div x2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of XPe1 with the pins swapped

* race the pins, each switching its own half
* Each pin clocks its own half of the sense amplifier, so the two sides are copies
* and no replica of a sampling aperture is needed.
XN1 x1 div vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4.4 mV sigma against the pin edge, pin load near div8_drive's design
XN2 x2 ref vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; copy of XN1
XN3 on op x1 vss sg13_lv_nmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; its threshold weighs as much as XN1's, so 2.5 mV sigma
XN4 op on x2 vss sg13_lv_nmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; copy of XN3
XP3 on op vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; holds the loser high, long against mismatch
XP4 op on vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; copy of XP3

* buffer the sense nodes from the latch
* The buffers trip low, so they switch only once a side has won. With a trip near
* half vdd the latch's state loaded one side through its buffer and moved the
* threshold by 0.35 ps at typ and 1.9 ps fast and hot at low supply.
XPbn sn on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, a low trip
XNbn sn on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds sn low until on has fallen
XPbp sp op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copy of XPbn
XNbp sp op vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of XNbn

* hold the decision in a NOR latch
Xs sqb sn sq vdd vss sg13g2_nor2_1 ; smallest kit NOR, the latch only holds
Xr sq sp sqb vdd vss sg13g2_nor2_1 ; matches Xs

* drive early, with a balancing dummy
Xo early sqb vdd vss sg13g2_inv_1 ; drives the capture flop and its route
Xod eq sq vdd vss sg13g2_inv_1 ; matches Xo so both latch nodes see the same load

* add wire loads
Xw1 hp vss cparasitic c=0.3f
Xw2 hn vss cparasitic c=0.3f
Xw3 xm vss cparasitic c=0.3f
Xw4 x1 vss cparasitic c=0.5f
Xw5 x2 vss cparasitic c=0.5f
Xw6 on vss cparasitic c=1f
Xw7 op vss cparasitic c=1f
Xw8 sn vss cparasitic c=1f
Xw9 sp vss cparasitic c=1f
Xw10 eq vss cparasitic c=1f
.ends bbpd
