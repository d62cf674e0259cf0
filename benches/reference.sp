reference deck, oscillator without the fine bank
.include header.spice
.include sg13g2_stdcell.spice

* Hold copies of the oscillator's cells under names of their own, so that the
* deck's cost stays fixed when the design's cells change

* centre-tapped tank coil
.subckt reference_coil ta tb ct sub

* coupled halves
Lhalfa ta ia 0.375n ; 2 x 0.375 nH x (1 + 0.6) = 1.2 nH differential
Lhalfb ib tb 0.375n ; matches Lhalfa
Kcoil Lhalfa Lhalfb 0.6 ; coupling of a two-turn symmetric spiral

* metal loss
Rhalfa ia ct 1.454 ; with the substrate paths gives Q = 10.0 at 4 GHz differential
Rhalfb ct ib 1.454 ; matches Rhalfa

* substrate paths at each end
Coxa ta sa 25f ; oxide under a 150 um coil on the top metals, half at each end
Coxb tb sb 25f ; matches Coxa
Rsuba sa sub 500 ; spreading resistance of the lightly doped substrate
Rsubb sb sub 500 ; matches Rsuba
.ends reference_coil

* cross-coupled npn oscillator core
.subckt reference_osc_core ta tb vb c5 c4 vdda vss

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
.ends reference_osc_core

* binary cmim coarse bank
.subckt reference_coarse_bank ta tb c5 c4 c3 c2 c1 c0 vdd vss

* fixed tank capacitance
XCfixa ta tb cap_cmim w=15.56u l=15.56u ; 366 fF, two halves land code 0 near 4.40 GHz with the other tank loads
XCfixb tb ta cap_cmim w=15.56u l=15.56u ; reversed plates keep both tank nodes alike

* bit 0, 7.8 fF differential
XIctrl0 off0 c0 vdd vss sg13g2_inv_1 ; off level feeds the bias dividers
XIgate0 gate0 off0 vdd vss sg13g2_inv_1 ; drives up to 0.6 pF of switch gate in a few ns
XCa0 sa0 ta cap_cmim w=3.903u l=3.903u m=1 ; 23.5 fF, unit sizes trimmed per bit for equal weights with the switch parasitics
XCb0 sb0 tb cap_cmim w=3.903u l=3.903u m=1 ; matches XCa0
XCxa0 sa0 vss cap_cmim w=1.62u l=1.62u m=1 ; 4.2 fF a unit, holds the off node at 0.7 of the tank swing
XCxb0 sb0 vss cap_cmim w=1.62u l=1.62u m=1 ; matches XCxa0
XMsw0 sa0 gate0 sb0 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=1 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; 90 ohm a unit, on-state Q near 38 at 4 GHz
XRupa0 off0 sa0 vss rhigh w=0.5u l=16u ; 52 kohm pair sets vdd/2 when off and 0 V when on, 1 fF each
XRdna0 sa0 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb0 off0 sb0 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb0 sb0 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa0 sa0 vss cparasitic c=1.25f
XWsb0 sb0 vss cparasitic c=1.25f

* bit 1, 15.6 fF differential
XIctrl1 off1 c1 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XIgate1 gate1 off1 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XCa1 sa1 ta cap_cmim w=3.842u l=3.842u m=2 ; bit 0's unit, m=2 for the binary weight, trimmed for equal steps
XCb1 sb1 tb cap_cmim w=3.842u l=3.842u m=2 ; matches XCa1
XCxa1 sa1 vss cap_cmim w=1.62u l=1.62u m=2 ; bit 0's unit, m=2 for the binary weight, trimmed for equal steps
XCxb1 sb1 vss cap_cmim w=1.62u l=1.62u m=2 ; matches XCxa1
XMsw1 sa1 gate1 sb1 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=2 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; bit 0's unit, m=2 for the binary weight, trimmed for equal steps
XRupa1 off1 sa1 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdna1 sa1 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb1 off1 sb1 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb1 sb1 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa1 sa1 vss cparasitic c=1.5f
XWsb1 sb1 vss cparasitic c=1.5f

* bit 2, 31.2 fF differential
XIctrl2 off2 c2 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XIgate2 gate2 off2 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XCa2 sa2 ta cap_cmim w=3.813u l=3.813u m=4 ; bit 0's unit, m=4 for the binary weight, trimmed for equal steps
XCb2 sb2 tb cap_cmim w=3.813u l=3.813u m=4 ; matches XCa2
XCxa2 sa2 vss cap_cmim w=1.62u l=1.62u m=4 ; bit 0's unit, m=4 for the binary weight, trimmed for equal steps
XCxb2 sb2 vss cap_cmim w=1.62u l=1.62u m=4 ; matches XCxa2
XMsw2 sa2 gate2 sb2 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=4 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; bit 0's unit, m=4 for the binary weight, trimmed for equal steps
XRupa2 off2 sa2 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdna2 sa2 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb2 off2 sb2 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb2 sb2 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa2 sa2 vss cparasitic c=2f
XWsb2 sb2 vss cparasitic c=2f

* bit 3, 62.4 fF differential
XIctrl3 off3 c3 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XIgate3 gate3 off3 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XCa3 sa3 ta cap_cmim w=3.797u l=3.797u m=8 ; bit 0's unit, m=8 for the binary weight, trimmed for equal steps
XCb3 sb3 tb cap_cmim w=3.797u l=3.797u m=8 ; matches XCa3
XCxa3 sa3 vss cap_cmim w=1.62u l=1.62u m=8 ; bit 0's unit, m=8 for the binary weight, trimmed for equal steps
XCxb3 sb3 vss cap_cmim w=1.62u l=1.62u m=8 ; matches XCxa3
XMsw3 sa3 gate3 sb3 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=8 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; bit 0's unit, m=8 for the binary weight, trimmed for equal steps
XRupa3 off3 sa3 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdna3 sa3 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb3 off3 sb3 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb3 sb3 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa3 sa3 vss cparasitic c=3f
XWsb3 sb3 vss cparasitic c=3f

* bit 4, 125 fF differential
XIctrl4 off4 c4 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XIgate4 gate4 off4 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XCa4 sa4 ta cap_cmim w=3.789u l=3.789u m=16 ; bit 0's unit, m=16 for the binary weight, trimmed for equal steps
XCb4 sb4 tb cap_cmim w=3.789u l=3.789u m=16 ; matches XCa4
XCxa4 sa4 vss cap_cmim w=1.62u l=1.62u m=16 ; bit 0's unit, m=16 for the binary weight, trimmed for equal steps
XCxb4 sb4 vss cap_cmim w=1.62u l=1.62u m=16 ; matches XCxa4
XMsw4 sa4 gate4 sb4 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=16 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; bit 0's unit, m=16 for the binary weight, trimmed for equal steps
XRupa4 off4 sa4 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdna4 sa4 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb4 off4 sb4 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb4 sb4 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa4 sa4 vss cparasitic c=5f
XWsb4 sb4 vss cparasitic c=5f

* bit 5, 250 fF differential
XIctrl5 off5 c5 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XIgate5 gate5 off5 vdd vss sg13g2_inv_1 ; as in bit 0, one driver a bit
XCa5 sa5 ta cap_cmim w=3.785u l=3.785u m=32 ; bit 0's unit, m=32 for the binary weight, trimmed for equal steps
XCb5 sb5 tb cap_cmim w=3.785u l=3.785u m=32 ; matches XCa5
XCxa5 sa5 vss cap_cmim w=1.62u l=1.62u m=32 ; bit 0's unit, m=32 for the binary weight, trimmed for equal steps
XCxb5 sb5 vss cap_cmim w=1.62u l=1.62u m=32 ; matches XCxa5
XMsw5 sa5 gate5 sb5 vss sg13_lv_nmos w=7.4u l=0.13u ng=5 m=32 as=1.63p ad=1.63p ps=11.1u pd=11.1u ; bit 0's unit, m=32 for the binary weight, trimmed for equal steps
XRupa5 off5 sa5 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdna5 sa5 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRupb5 off5 sb5 vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XRdnb5 sb5 vss vss rhigh w=0.5u l=16u ; matches XRupa0, 52 kohm sets the switch node's DC
XWsa5 sa5 vss cparasitic c=9f
XWsb5 sb5 vss cparasitic c=9f

* tank trunk wire load
XWta ta vss cparasitic c=10f
XWtb tb vss cparasitic c=10f
.ends reference_coarse_bank

* length and step
* 1 ps is about 240 steps a cycle, near the benches' 200 for timing, and the
* measures read the 40 ns after start-up
.param tstep=1p tstop=50n tmeas=10n
.csparam tstop={tstop}
.csparam tmeas={tmeas}

* supplies, fixed base bias
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}
Vvb vb 0 1.28 ; the bias cell's output at typ

* coarse code 32, bit 5 alone
Vc5 c5 0 {vdd}
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* tank
Xcoil ta tb vdda 0 reference_coil
Xcore ta tb vb c5 c4 vdda 0 reference_osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 reference_coarse_bank

* kick start, about 40 mV differential
Ikick ta tb pulse(0 0.5m 20p 10p 10p 100p)

.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vdiff = v(ta)-v(tb)

* report the simulated length
let reference_ns = time[length(time)-1]*1e9
echo reference_ns = $&reference_ns

* measure frequency from rising zero crossings after start-up
let tfirst = -1
let tsecond = -1
let tlast = -1
meas tran tfirst when vdiff=0 rise=1 td=$&tmeas
meas tran tsecond when vdiff=0 rise=2 td=$&tmeas
meas tran tlast when vdiff=0 rise=last
if tfirst < 0 or tsecond < 0 or tlast < tsecond
  echo error: no oscillation after start-up
  quit 1
end
let cycles = floor((tlast-tfirst)/(tsecond-tfirst)+0.5)
let reference_f_ghz = cycles/(tlast-tfirst)/1e9
echo reference_f_ghz = $&reference_f_ghz

* measure amplitude after start-up
meas tran vhigh max vdiff from=$&tmeas to=$&tstop
meas tran vlow min vdiff from=$&tmeas to=$&tstop
let reference_amp_pp_v = vhigh-vlow
echo reference_amp_pp_v = $&reference_amp_pp_v
.endc
.end
