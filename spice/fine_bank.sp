* ratiometric fine bank
.subckt fine_bank ta tb on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 off0 off1 off2 off3 off4 off5 off6 off7 off8 off9
+ off10 off11 off12 off13 off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26
+ vdd vss

* design constants, differential capacitance
.param ctank0=1.094p ; tank at coarse code 0, fine 0, from the blocks bench at typ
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

* One unit swaps a pair of Ca across the tank for a pair of Cb. Each pair
* hangs from the tank sides and is closed by one floating switch between its
* plates, so the other pair floats on its plate load.
* Load every plate with a cmim to ground, cx, so that the floating pair's
* share moves with cmim like the rest of the unit. A larger load makes a
* unit's weight follow cmim less closely, so each unit's cx is set for the
* same move from slow to fast and its dc for the binary weight at typ, with
* the small remainder shared between typ, slow and fast.
.subckt fine_unit ta tb on off vss dc=0.45f cx=18
* sizes in fF, um and ohm
.param cd={dc*1e15}
.param om=2.51327e-5 ; 4 GHz in rad per ohm fF
.param wc=1.14 ; smallest MIM width
.param la=1.15 ; 1.14 x 1.15 clears the 1.3 um2 MIM area rule
.param ca={1.5*wc*la+0.08*(wc+la)}
.param cwire=0.15 ; via stack from top plate to drain
.param cmu=1.35 ; bias resistor end (0.43 fF from the kit model's area and perimeter) and switch offset (0.92 fF, fitted at typ)
.param cjsw=1.14 ; switch off capacitance per um, gate overlap included, junctions at 0 V
.param epsr=0.001 ; step lost to switch resistance, small because that resistance rises when hot and the loss does not track cmim
* Solve Cb in closed form. The live state adds Cb and the floating Ca, the
* dead state Ca and the floating Cb, so cb^2/(cb+cp) = K, where K is the step
* plus the closed Ca less the floating Ca. The switch resistance adds to K and
* is folded in by two passes.
* A floating switch puts half its resistance in series with each side. Size
* it so that every unit loses the same share to that resistance, first for
* the Cb of a switch of 0.4 um, then again for the Cb that this width needs.
.param p00={cmu+0.4*cjsw+cwire+cx}
.param k00={cd+ca*ca/(ca+p00)}
.param cb0={(k00+sqrt(k00*k00+4*k00*p00))/2}
.param w0={max(0.15,floor((0.0147+731/(2*sqrt(epsr*cd/(om*om*(cb0*cb0*cb0-ca*ca*ca)))+37))/0.005+0.5)*0.005)}
.param r0={(731/(w0-0.0147)-37)/2} ; typ fit of on resistance over 0.4 to 3 um, half a side
.param p0={cmu+cjsw*w0+cwire+cx}
.param a0={ca/(1+om*om*r0*r0*ca*ca)-ca*p0/(ca+p0)}
.param k1={cd+a0+cb0-cb0/(1+om*om*r0*r0*cb0*cb0)}
.param b1={(k1+sqrt(k1*k1+4*k1*p0))/2}
.param k2={cd+a0+b1-b1/(1+om*om*r0*r0*b1*b1)}
.param b2={(k2+sqrt(k2*k2+4*k2*p0))/2}
.param wsw={max(0.15,floor((0.0147+731/(2*sqrt(epsr*cd/(om*om*(b2*b2*b2-ca*ca*ca)))+37))/0.005+0.5)*0.005)}
.param ron={(731/(wsw-0.0147)-37)/2}
.param cp={cmu+cjsw*wsw+cwire+cx} ; floating plate to ground
* find Cb whose live and dead states differ by the step
.param ca1={ca/(1+om*om*ron*ron*ca*ca)-ca*cp/(ca+cp)}
.param k3={cd+ca1+b2-b2/(1+om*om*ron*ron*b2*b2)}
.param cb1={(k3+sqrt(k3*k3+4*k3*cp))/2}
.param k4={cd+ca1+cb1-cb1/(1+om*om*ron*ron*cb1*cb1)}
.param cb={(k4+sqrt(k4*k4+4*k4*cp))/2}
.param lb={(cb-0.08*wc)/(1.5*wc+0.08)}
.param ax={(sqrt(0.0256+6*cx)-0.16)/3} ; square plate load of cx

* capacitor pairs, bottom plate on the tank
XCat nat ta cap_cmim w={wc*1u} l={la*1u} ; Ca, smallest legal cmim (1.14 x 1.15 um)
XCab nab tb cap_cmim w={wc*1u} l={la*1u} ; matches XCat
XCbt nbt ta cap_cmim w={wc*1u} l={lb*1u} ; Cb, solved above
XCbb nbb tb cap_cmim w={wc*1u} l={lb*1u} ; matches XCbt

* plate loads
XCxat nat vss cap_cmim w={ax*1u} l={ax*1u} ; cx, the unit's share tracks cmim at every corner
XCxab nab vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat
XCxbt nbt vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat
XCxbb nbb vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat

* floating switches
XMa nat off nab vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; closes Ca while the unit is dead, width from epsr
XMb nbt on nbb vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; matches XMa

* Bias every plate to ground through one resistor, so that a closed pair and a
* floating pair sit at the same level and a swap moves no plate's bias. A
* floating pair follows the tank by about half (0.51 on the largest unit, from
* its sizes), about 0.22 V peak at fast, band 0 (1.72 V pp), below an open
* switch's threshold.
XRat nat vss vss rhigh w=0.5u l=8u ; 26 kohm, a tenth of the plate load's conductance at 4 GHz, so that charge from the switch gates leaves the largest plates within about 2 ns
XRab nab vss vss rhigh w=0.5u l=8u ; matches XRat
XRbt nbt vss vss rhigh w=0.5u l=8u ; matches XRat
XRbb nbb vss vss rhigh w=0.5u l=8u ; matches XRat

* plate wiring
XWat nat vss cparasitic c={cwire*1f}
XWbt nbt vss cparasitic c={cwire*1f}
XWab nab vss cparasitic c={cwire*1f}
XWbb nbb vss cparasitic c={cwire*1f}
.ends fine_unit

* Trim each binary unit's dc so that its group's bits are binary by .ac at typ,
* slow and fast; the factors come from scripts/fit_bank.py (make fit-bank),
* and each cx from the earlier fit for the same move from slow to fast.

* base group
XU0 ta tb on0 off0 vss fine_unit dc={(1*step0)*0.95633} cx=14.05 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU1 ta tb on1 off1 vss fine_unit dc={(2*step0)*0.95874} cx=15.12 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU2 ta tb on2 off2 vss fine_unit dc={(4*step0)*0.96163} cx=16.43 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU3 ta tb on3 off3 vss fine_unit dc={(8*step0)*0.96442} cx=17.55 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU4 ta tb on4 off4 vss fine_unit dc={(16*step0)*0.96733} cx=17.75 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU5 ta tb on5 off5 vss fine_unit dc={(32*step0)*0.96994} cx=15.77 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU6 ta tb on6 off6 vss fine_unit dc={(step0/4+step3/8)*0.95381} cx=12.83 ; quarter code, with half of coarse bit 3's quarter code, too small to draw there, dc and cx fitted at typ, slow and fast

* coarse bit 3 group
XU7 ta tb on7 off7 vss fine_unit dc={(1*step3)*0.94915} cx=12.42 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU8 ta tb on8 off8 vss fine_unit dc={(2*step3)*0.95248} cx=12.55 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU9 ta tb on9 off9 vss fine_unit dc={(4*step3)*0.95165} cx=12.77 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU10 ta tb on10 off10 vss fine_unit dc={(8*step3)*0.95455} cx=13.19 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU11 ta tb on11 off11 vss fine_unit dc={(16*step3)*0.95611} cx=13.91 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU12 ta tb on12 off12 vss fine_unit dc={(32*step3)*0.95873} cx=14.93 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast

* coarse bit 4 group
XU13 ta tb on13 off13 vss fine_unit dc={(1*step4)*0.95096} cx=12.55 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU14 ta tb on14 off14 vss fine_unit dc={(2*step4)*0.95391} cx=12.77 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU15 ta tb on15 off15 vss fine_unit dc={(4*step4)*0.95507} cx=13.19 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU16 ta tb on16 off16 vss fine_unit dc={(8*step4)*0.95691} cx=13.91 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU17 ta tb on17 off17 vss fine_unit dc={(16*step4)*0.95852} cx=14.93 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU18 ta tb on18 off18 vss fine_unit dc={(32*step4)*0.96065} cx=16.21 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU19 ta tb on19 off19 vss fine_unit dc={(step4/4)*0.95269} cx=12.35 ; quarter code, dc and cx fitted at typ, slow and fast

* coarse bit 5 group
XU20 ta tb on20 off20 vss fine_unit dc={(1*step5)*0.95543} cx=12.77 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU21 ta tb on21 off21 vss fine_unit dc={(2*step5)*0.95579} cx=13.19 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU22 ta tb on22 off22 vss fine_unit dc={(4*step5)*0.95725} cx=13.91 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU23 ta tb on23 off23 vss fine_unit dc={(8*step5)*0.95858} cx=14.93 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU24 ta tb on24 off24 vss fine_unit dc={(16*step5)*0.96095} cx=16.21 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU25 ta tb on25 off25 vss fine_unit dc={(32*step5)*0.96357} cx=17.41 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU26 ta tb on26 off26 vss fine_unit dc={(step5/4)*0.95285} cx=12.42 ; quarter code, dc and cx fitted at typ, slow and fast

* code lines from the logic
XWon0 on0 vss cparasitic c=2f
XWoff0 off0 vss cparasitic c=2f
XWon1 on1 vss cparasitic c=2f
XWoff1 off1 vss cparasitic c=2f
XWon2 on2 vss cparasitic c=2f
XWoff2 off2 vss cparasitic c=2f
XWon3 on3 vss cparasitic c=2f
XWoff3 off3 vss cparasitic c=2f
XWon4 on4 vss cparasitic c=2f
XWoff4 off4 vss cparasitic c=2f
XWon5 on5 vss cparasitic c=2f
XWoff5 off5 vss cparasitic c=2f
XWon6 on6 vss cparasitic c=2f
XWoff6 off6 vss cparasitic c=2f
XWon7 on7 vss cparasitic c=2f
XWoff7 off7 vss cparasitic c=2f
XWon8 on8 vss cparasitic c=2f
XWoff8 off8 vss cparasitic c=2f
XWon9 on9 vss cparasitic c=2f
XWoff9 off9 vss cparasitic c=2f
XWon10 on10 vss cparasitic c=2f
XWoff10 off10 vss cparasitic c=2f
XWon11 on11 vss cparasitic c=2f
XWoff11 off11 vss cparasitic c=2f
XWon12 on12 vss cparasitic c=2f
XWoff12 off12 vss cparasitic c=2f
XWon13 on13 vss cparasitic c=2f
XWoff13 off13 vss cparasitic c=2f
XWon14 on14 vss cparasitic c=2f
XWoff14 off14 vss cparasitic c=2f
XWon15 on15 vss cparasitic c=2f
XWoff15 off15 vss cparasitic c=2f
XWon16 on16 vss cparasitic c=2f
XWoff16 off16 vss cparasitic c=2f
XWon17 on17 vss cparasitic c=2f
XWoff17 off17 vss cparasitic c=2f
XWon18 on18 vss cparasitic c=2f
XWoff18 off18 vss cparasitic c=2f
XWon19 on19 vss cparasitic c=2f
XWoff19 off19 vss cparasitic c=2f
XWon20 on20 vss cparasitic c=2f
XWoff20 off20 vss cparasitic c=2f
XWon21 on21 vss cparasitic c=2f
XWoff21 off21 vss cparasitic c=2f
XWon22 on22 vss cparasitic c=2f
XWoff22 off22 vss cparasitic c=2f
XWon23 on23 vss cparasitic c=2f
XWoff23 off23 vss cparasitic c=2f
XWon24 on24 vss cparasitic c=2f
XWoff24 off24 vss cparasitic c=2f
XWon25 on25 vss cparasitic c=2f
XWoff25 off25 vss cparasitic c=2f
XWon26 on26 vss cparasitic c=2f
XWoff26 off26 vss cparasitic c=2f

* tank bus and bottom plates
XWta ta vss cparasitic c=6f
XWtb tb vss cparasitic c=6f
.ends fine_bank
