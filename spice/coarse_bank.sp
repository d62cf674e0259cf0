* binary cmim coarse bank
.subckt coarse_bank ta tb c5 c4 c3 c2 c1 c0 vdd vss

* fixed tank capacitance
XCfixa ta tb cap_cmim w=14.33u l=14.33u ; 310 fF, two halves land code 0 near 4.40 GHz with the other tank loads and the drawn 43-unit fine bank
XCfixb tb ta cap_cmim w=14.33u l=14.33u ; reversed plates keep both tank nodes alike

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
.ends coarse_bank
