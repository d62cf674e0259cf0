* ratiometric fine bank
.subckt fine_bank ta tb f5 f4 f3 f2 f1 f0 prop c5 c4 c3 vdd vss

* design constants, differential capacitance
.param ctank0=1.081p ; tank at coarse code 0, fine 0, from the blocks bench at typ
.param cunit=7.87f ; coarse LSB as drawn, switch included
.param cbase={ctank0+3.5*cunit} ; fixed tank plus half of coarse bits 0 to 2
.param cbit3={8*cunit}
.param cbit4={16*cunit}
.param cbit5={32*cunit}
.param ppm=200 ; tank capacitance per fine code

* per-side code steps, twice the differential step
.param step0={2e-6*ppm*cbase}
.param step3={2e-6*ppm*cbit3}
.param step4={2e-6*ppm*cbit4}
.param step5={2e-6*ppm*cbit5}

* one unit, both sides
.subckt fine_unit ta tb live live_n vk vc vss dc=0.45f
* sizes in fF, um and ohm
.param cd={dc*1e15}
.param om=2.51327e-5 ; 4 GHz in rad per ohm fF
.param wc=1.14 ; smallest MIM width
.param la=1.15 ; 1.14 x 1.15 clears the 1.3 um2 MIM area rule
.param ca={1.5*wc*la+0.08*(wc+la)}
.param cwire=0.15 ; via stack from top plate to drain
.param cmu=0.17 ; clamp source and switch drain offset, fitted at typ
.param cjsw=1.0 ; switch off capacitance per um, gate overlap included
.param epsr=0.01 ; step lost to switch resistance
* size the switch so that every unit loses the same share to its resistance,
* first for Cb = Ca + step, then again for the Cb that this width needs
.param cb0={ca+cd}
.param w0={floor((0.0147+731/(sqrt(epsr*cd/(om*om*(cb0*cb0*cb0-ca*ca*ca)))+37))/0.005+0.5)*0.005}
.param r0={731/(w0-0.0147)-37} ; typ fit of on resistance over 0.4 to 3 um
.param p0={cmu+cjsw*w0+cwire}
.param a0={ca/(1+om*om*r0*r0*ca*ca)-ca*p0/(ca+p0)}
.param b1={cb0+cd+a0-cb0/(1+om*om*r0*r0*cb0*cb0)+cb0*p0/(cb0+p0)}
.param b2={b1+cd+a0-b1/(1+om*om*r0*r0*b1*b1)+b1*p0/(b1+p0)}
.param wsw={floor((0.0147+731/(sqrt(epsr*cd/(om*om*(b2*b2*b2-ca*ca*ca)))+37))/0.005+0.5)*0.005}
.param ron={731/(wsw-0.0147)-37}
.param cp={cmu+cjsw*wsw+cwire} ; released node to ground
* find Cb whose live and dead states differ by the step
.param ca1={ca/(1+om*om*ron*ron*ca*ca)-ca*cp/(ca+cp)}
.param cb1={cb0+cd+ca1-cb0/(1+om*om*ron*ron*cb0*cb0)+cb0*cp/(cb0+cp)}
.param cb2={cb1+cd+ca1-cb1/(1+om*om*ron*ron*cb1*cb1)+cb1*cp/(cb1+cp)}
.param cb3={cb2+cd+ca1-cb2/(1+om*om*ron*ron*cb2*cb2)+cb2*cp/(cb2+cp)}
.param cb={cb3+cd+ca1-cb3/(1+om*om*ron*ron*cb3*cb3)+cb3*cp/(cb3+cp)}
.param lb={(cb-0.08*wc)/(1.5*wc+0.08)}

* capacitor pairs, bottom plate on the tank
XCat nat ta cap_cmim w={wc*1u} l={la*1u} ; Ca, smallest legal cmim (1.14 x 1.15 um)
XCbt nbt ta cap_cmim w={wc*1u} l={lb*1u} ; Cb = Ca + step, solved above
XCab nab tb cap_cmim w={wc*1u} l={la*1u} ; matches XCat
XCbb nbb tb cap_cmim w={wc*1u} l={lb*1u} ; matches XCbt

* switch pairs
XMat nat live_n vss vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; 0.7 to 3.2 um, from epsr
XMbt nbt live vss vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; matches XMat
XMab nab live_n vss vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; matches XMat
XMbb nbb live vss vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; matches XMat

* Clamp each node from the vc rail, gate at vk. A released node charges
* through its clamp until its troughs sit where the clamp current meets the
* leakage, just above ground, so its peak stays well under 1.32 V and the off
* switch never sees its drain below ground in steady state. A switch that opens
* injects its channel charge and leaves its node swinging about ground; the
* clamp recharges it from the stiff vc rail within a few cycles.
XKat vc vk nat vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; smallest source, the halo makes 0.3 um ten times stronger than 0.13 um
XKbt vc vk nbt vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches XKat
XKab vc vk nab vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches XKat
XKbb vc vk nbb vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches XKat

* switch node wiring
XWat nat vss cparasitic c={cwire*1f}
XWbt nbt vss cparasitic c={cwire*1f}
XWab nab vss cparasitic c={cwire*1f}
XWbb nbb vss cparasitic c={cwire*1f}
.ends fine_unit

* switch gate driver, fast on and slow off so that an opening switch returns
* most of its channel charge to ground instead of the released node
.subckt fine_driver in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 50 ps rise into 10 fF
XN out in vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.5 ns fall into 10 fF
.ends fine_driver

* gating of a coarse group
.subckt fine_gate f c live live_n vdd vss
X1 dead f c vdd vss sg13g2_nand2_1 ; smallest kit gate, the code changes once a reference cycle
X2 lit dead vdd vss sg13g2_inv_1 ; smallest kit inverter, complement of X1
X3 dead live vdd vss fine_driver ; drives the live switches
X4 lit live_n vdd vss fine_driver ; drives the released switches
XW1 live_n vss cparasitic c=1.5f
XW2 live vss cparasitic c=1.5f
XW3 dead vss cparasitic c=0.5f
XW4 lit vss cparasitic c=0.5f
.ends fine_gate

* buffering of the base group
.subckt fine_buffer f live live_n vdd vss
X1 dead f vdd vss sg13g2_inv_1 ; smallest kit gate, the code changes once a reference cycle
X2 lit dead vdd vss sg13g2_inv_1 ; smallest kit inverter, complement of X1
X3 dead live vdd vss fine_driver ; drives the live switches
X4 lit live_n vdd vss fine_driver ; drives the released switches
XW1 live_n vss cparasitic c=1.5f
XW2 live vss cparasitic c=1.5f
XW3 dead vss cparasitic c=0.5f
XW4 lit vss cparasitic c=0.5f
.ends fine_buffer

* base group
XG00 f0 l00 n00 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG01 f1 l01 n01 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG02 f2 l02 n02 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG03 f3 l03 n03 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG04 f4 l04 n04 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG05 f5 l05 n05 vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XG0p prop l0p n0p vdd vss fine_buffer ; one gate a unit, so a unit is live only with its own bits
XU00 ta tb l00 n00 vk vc vss fine_unit dc={step0} ; binary weight of this group's step
XU01 ta tb l01 n01 vk vc vss fine_unit dc={2*step0} ; binary weight of this group's step
XU02 ta tb l02 n02 vk vc vss fine_unit dc={4*step0} ; binary weight of this group's step
XU03 ta tb l03 n03 vk vc vss fine_unit dc={8*step0} ; binary weight of this group's step
XU04 ta tb l04 n04 vk vc vss fine_unit dc={16*step0} ; binary weight of this group's step
XU05 ta tb l05 n05 vk vc vss fine_unit dc={32*step0} ; binary weight of this group's step
* carries half of the coarse bit 3 quarter code, too small to draw there
XU0p ta tb l0p n0p vk vc vss fine_unit dc={step0/4+step3/8} ; binary weight of this group's step

* coarse bit 3 group
XG30 f0 c3 l30 n30 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG31 f1 c3 l31 n31 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG32 f2 c3 l32 n32 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG33 f3 c3 l33 n33 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG34 f4 c3 l34 n34 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG35 f5 c3 l35 n35 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XU30 ta tb l30 n30 vk vc vss fine_unit dc={step3} ; binary weight of this group's step
XU31 ta tb l31 n31 vk vc vss fine_unit dc={2*step3} ; binary weight of this group's step
XU32 ta tb l32 n32 vk vc vss fine_unit dc={4*step3} ; binary weight of this group's step
XU33 ta tb l33 n33 vk vc vss fine_unit dc={8*step3} ; binary weight of this group's step
XU34 ta tb l34 n34 vk vc vss fine_unit dc={16*step3} ; binary weight of this group's step
XU35 ta tb l35 n35 vk vc vss fine_unit dc={32*step3} ; binary weight of this group's step

* coarse bit 4 group
XG40 f0 c4 l40 n40 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG41 f1 c4 l41 n41 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG42 f2 c4 l42 n42 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG43 f3 c4 l43 n43 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG44 f4 c4 l44 n44 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG45 f5 c4 l45 n45 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG4p prop c4 l4p n4p vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XU40 ta tb l40 n40 vk vc vss fine_unit dc={step4} ; binary weight of this group's step
XU41 ta tb l41 n41 vk vc vss fine_unit dc={2*step4} ; binary weight of this group's step
XU42 ta tb l42 n42 vk vc vss fine_unit dc={4*step4} ; binary weight of this group's step
XU43 ta tb l43 n43 vk vc vss fine_unit dc={8*step4} ; binary weight of this group's step
XU44 ta tb l44 n44 vk vc vss fine_unit dc={16*step4} ; binary weight of this group's step
XU45 ta tb l45 n45 vk vc vss fine_unit dc={32*step4} ; binary weight of this group's step
XU4p ta tb l4p n4p vk vc vss fine_unit dc={step4/4} ; binary weight of this group's step

* coarse bit 5 group
XG50 f0 c5 l50 n50 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG51 f1 c5 l51 n51 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG52 f2 c5 l52 n52 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG53 f3 c5 l53 n53 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG54 f4 c5 l54 n54 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG55 f5 c5 l55 n55 vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XG5p prop c5 l5p n5p vdd vss fine_gate ; one gate a unit, so a unit is live only with its own bits
XU50 ta tb l50 n50 vk vc vss fine_unit dc={step5} ; binary weight of this group's step
XU51 ta tb l51 n51 vk vc vss fine_unit dc={2*step5} ; binary weight of this group's step
XU52 ta tb l52 n52 vk vc vss fine_unit dc={4*step5} ; binary weight of this group's step
XU53 ta tb l53 n53 vk vc vss fine_unit dc={8*step5} ; binary weight of this group's step
XU54 ta tb l54 n54 vk vc vss fine_unit dc={16*step5} ; binary weight of this group's step
XU55 ta tb l55 n55 vk vc vss fine_unit dc={32*step5} ; binary weight of this group's step
XU5p ta tb l5p n5p vk vc vss fine_unit dc={step5/4} ; binary weight of this group's step

* clamp gate rail, a clamp at about 130 nA when its node is grounded
XRk vdd vk vss rhigh w=0.5u l=100u ; about 330 kohm, 2.7 uA
XMk vk vk vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=20 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; twenty clamps
XCk vk vss cap_cmim w=5u l=5u ; holds the clamp gates

* clamp supply rail near 0.45 V, low enough that a clamp over a node swinging
* below ground stays far under 1.32 V, stiff enough to recharge every released node
XRf vdd vf vss rhigh w=0.5u l=4u ; about 14 kohm
XRg vf vss vss rhigh w=0.5u l=20u ; about 68 kohm, vf near 0.83 vdd
XMf vdd vf vc vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; follower, supplies a whole release within a cycle
XRc vc vss vss rhigh w=0.5u l=40u ; about 130 kohm, keeps the follower on
XCc vc vss cap_cmim w=10u l=10u ; supplies the first cycles of a release

* tank bus and bottom plates
XWta ta vss cparasitic c=6f
XWtb tb vss cparasitic c=6f

* rails and code lines across the bank
XWk vk vss cparasitic c=5f
XWc vc vss cparasitic c=5f
XWf vf vss cparasitic c=1f
XWf0 f0 vss cparasitic c=5f
XWf1 f1 vss cparasitic c=5f
XWf2 f2 vss cparasitic c=5f
XWf3 f3 vss cparasitic c=5f
XWf4 f4 vss cparasitic c=5f
XWf5 f5 vss cparasitic c=5f
XWpr prop vss cparasitic c=5f
XWc3 c3 vss cparasitic c=4f
XWc4 c4 vss cparasitic c=4f
XWc5 c5 vss cparasitic c=4f
.ends fine_bank
