* ratiometric fine bank
.subckt fine_bank ta tb on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19
+ on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38
+ on39 on40 on41 on42 off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13
+ off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27 off28 off29
+ off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41 off42 vdd vss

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
.subckt fine_unit ta tb on off vss dc=0.45f cx=18 lb=1.2 ax=2.9 wsw=2.2
* dc, the step per side, and cx, the plate load in fF, are what the sizes are
* solved for: lb (Cb's length), ax (the plate load's side) and wsw (the switch
* width) in um are written onto each unit by scripts/bank_sizes.py (make
* fit-bank), which solves Cb in closed form. The live state adds Cb and the
* floating Ca, the dead state Ca and the floating Cb, so cb^2/(cb+cp) = K, where
* K is the step plus the closed Ca less the floating Ca and cp the floating
* plate's load. A floating switch puts half its resistance in series with each
* side; it is sized so that every unit loses the same 0.1% of its step to that
* resistance, small because the resistance rises when hot and the loss does not
* track cmim.
.param wc=1.14 ; smallest MIM width
.param la=1.15 ; 1.14 x 1.15 clears the 1.3 um2 MIM area rule

* capacitor pairs, bottom plate on the tank
XCat nat ta cap_cmim w={wc*1u} l={la*1u} ; Ca, smallest legal cmim (1.14 x 1.15 um)
XCab nab tb cap_cmim w={wc*1u} l={la*1u} ; matches XCat
XCbt nbt ta cap_cmim w={wc*1u} l={lb*1u} ; Cb, its length solved for the unit's step
XCbb nbb tb cap_cmim w={wc*1u} l={lb*1u} ; matches XCbt

* plate loads
XCxat nat vss cap_cmim w={ax*1u} l={ax*1u} ; cx, the unit's share tracks cmim at every corner
XCxab nab vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat
XCxbt nbt vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat
XCxbb nbb vss cap_cmim w={ax*1u} l={ax*1u} ; matches XCxat

* floating switches
XMa nat off nab vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; closes Ca while the unit is dead, width for the 0.1% loss
XMb nbt on nbb vss sg13_lv_nmos w={wsw*1u} l=0.13u ng=1 as={wsw*0.34p} ad={wsw*0.34p} ps={2*(wsw+0.34)*1u} pd={2*(wsw+0.34)*1u} ; matches XMa

* Bias the plates with three resistors: each ta plate to ground, and the tb
* side's Ca plate to its Cb plate. The closed switch ties the tb pair to the ta
* pair, so every plate sits at ground in either state and a swap moves no
* plate's bias. The closed pair's middle is the tank's differential ground, so
* each floating plate still sees one resistor to ground, and the tank loss is
* that of one resistor to ground on each plate. A floating pair follows the
* tank by about half (0.51 on the largest unit, from its sizes), about 0.22 V
* peak at fast, band 0 (1.72 V pp), below an open switch's threshold.
XRat nat vss vss rhigh w=0.5u l=8u ; 26 kohm, a tenth of the plate load's conductance at 4 GHz, so that charge from the switch gates leaves the largest plates within about 2 ns
XRbt nbt vss vss rhigh w=0.5u l=8u ; matches XRat
XRab nab nbb vss rhigh w=0.5u l=8u ; matches XRat, the tb plates reach ground through the closed switch

.ends fine_unit

* Trim each unit's dc so that, by .ac of the extracted bank at typ, slow and
* fast, a group's binary units weigh 1, 2 and 4 of its codes, each of its seven
* thermometer units 8 codes and its prop unit its share, and so that the
* group's mean code is 0.3 % over its design step at typ, which centres the
* steps of every band between slow and fast. The seven thermometer units of a
* group are one cell with one trim, never trimmed one by one. The factors come
* from scripts/fit_bank.py (make fit-bank); each cx is kept from the earlier
* fit for the same move from slow to fast.

* base group
XU0 ta tb on0 off0 vss fine_unit dc={(1*step0)*1.02091} cx=14.05 lb=2.255 ax=3.010 wsw=3.070 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU1 ta tb on1 off1 vss fine_unit dc={(2*step0)*1.01774} cx=15.12 lb=3.125 ax=3.120 wsw=3.535 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU2 ta tb on2 off2 vss fine_unit dc={(4*step0)*1.01615} cx=16.43 lb=4.580 ax=3.255 wsw=4.245 ; binary weight of the base step, dc and cx fitted at typ, slow and fast
XU3 ta tb on3 off3 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU4 ta tb on4 off4 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU5 ta tb on5 off5 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU6 ta tb on6 off6 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU7 ta tb on7 off7 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU8 ta tb on8 off8 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU9 ta tb on9 off9 vss fine_unit dc={(8*step0)*1.01156} cx=17.55 lb=6.940 ax=3.370 wsw=5.205 ; one of seven identical 8-code units of the base step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU10 ta tb on10 off10 vss fine_unit dc={(step0/4+step3/8)*1.01086} cx=12.83 lb=1.470 ax=2.870 wsw=2.620 ; quarter code, with half of coarse bit 3's quarter code, too small to draw there, dc and cx fitted at typ, slow and fast

* coarse bit 3 group
XU11 ta tb on11 off11 vss fine_unit dc={(1*step3)*1.10146} cx=12.42 lb=1.230 ax=2.825 wsw=2.480 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU12 ta tb on12 off12 vss fine_unit dc={(2*step3)*1.04284} cx=12.55 lb=1.300 ax=2.840 wsw=2.520 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU13 ta tb on13 off13 vss fine_unit dc={(4*step3)*1.04610} cx=12.77 lb=1.440 ax=2.865 wsw=2.600 ; binary weight of the coarse bit 3 step, dc and cx fitted at typ, slow and fast
XU14 ta tb on14 off14 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU15 ta tb on15 off15 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU16 ta tb on16 off16 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU17 ta tb on17 off17 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU18 ta tb on18 off18 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU19 ta tb on19 off19 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU20 ta tb on20 off20 vss fine_unit dc={(8*step3)*1.03066} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; one of seven identical 8-code units of the coarse bit 3 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3

* coarse bit 4 group
XU21 ta tb on21 off21 vss fine_unit dc={(1*step4)*1.03227} cx=12.55 lb=1.300 ax=2.840 wsw=2.520 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU22 ta tb on22 off22 vss fine_unit dc={(2*step4)*1.02464} cx=12.77 lb=1.435 ax=2.865 wsw=2.600 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU23 ta tb on23 off23 vss fine_unit dc={(4*step4)*1.02803} cx=13.19 lb=1.695 ax=2.915 wsw=2.750 ; binary weight of the coarse bit 4 step, dc and cx fitted at typ, slow and fast
XU24 ta tb on24 off24 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU25 ta tb on25 off25 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU26 ta tb on26 off26 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU27 ta tb on27 off27 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU28 ta tb on28 off28 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU29 ta tb on29 off29 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU30 ta tb on30 off30 vss fine_unit dc={(8*step4)*1.02218} cx=13.91 lb=2.155 ax=2.990 wsw=3.015 ; one of seven identical 8-code units of the coarse bit 4 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU31 ta tb on31 off31 vss fine_unit dc={(step4/4)*1.01182} cx=12.35 lb=1.185 ax=2.815 wsw=2.455 ; quarter code, dc and cx fitted at typ, slow and fast

* coarse bit 5 group
XU32 ta tb on32 off32 vss fine_unit dc={(1*step5)*1.03430} cx=12.77 lb=1.440 ax=2.865 wsw=2.600 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU33 ta tb on33 off33 vss fine_unit dc={(2*step5)*1.02179} cx=13.19 lb=1.690 ax=2.915 wsw=2.745 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU34 ta tb on34 off34 vss fine_unit dc={(4*step5)*1.02258} cx=13.91 lb=2.160 ax=2.990 wsw=3.015 ; binary weight of the coarse bit 5 step, dc and cx fitted at typ, slow and fast
XU35 ta tb on35 off35 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU36 ta tb on36 off36 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU37 ta tb on37 off37 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU38 ta tb on38 off38 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU39 ta tb on39 off39 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU40 ta tb on40 off40 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU41 ta tb on41 off41 vss fine_unit dc={(8*step5)*1.02019} cx=14.93 lb=2.960 ax=3.100 wsw=3.450 ; one of seven identical 8-code units of the coarse bit 5 step, a thermometer code, one dc fitted for all seven at typ, slow and fast, cx as the binary bank's bit 3
XU42 ta tb on42 off42 vss fine_unit dc={(step5/4)*1.09936} cx=12.42 lb=1.230 ax=2.825 wsw=2.480 ; quarter code, dc and cx fitted at typ, slow and fast

.ends fine_bank
