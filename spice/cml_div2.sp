* CML divide-by-2
.subckt cml_div2 ip in op on ib vdda vss

* tail reference, a replica of one clock device on one tail device
XRshift ib nb vss rppd w=1u l=6u ; 1.6 kohm sets the replica tail node near 0.1 V at typ and keeps the clock gates low when hot
XMrc nb ib nc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clock replica, 50 uA/um as at the clock crossing
XMref nc nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail replica at the tail's own Vds
Xdecb nb vss cap_cmim w=12u l=12u ; 0.2 pF holds the tail gate against clock kickback
Xdeca ib vss cap_cmim w=8u l=8u ; 0.1 pF holds the clock bias

* clock coupling
XCp ip cp cap_cmim w=3u l=3u ; 14 fF, half the tank swing reaches the gates, tank load near 10 fF
XCn in cn cap_cmim w=3u l=3u ; matches XCp
XRbp ib cp vss rppd w=0.5u l=19u ; 10 kohm, high-pass corner near 0.4 GHz
XRbn ib cn vss rppd w=0.5u l=19u ; matches XRbp, the two cancel at ib

* master latch, transparent while ip is high
XRmp vdda mp vss rppd w=2u l=4.6u ; 0.62 kohm, 0.4 mA gives 0.25 V swing
XRmn vdda mn vss rppd w=2u l=4.6u ; matches XRmp
XQmd1 mn on med vss npn13G2 Nx=1 ; 0.4 mA, one emitter keeps the node light
XQmd2 mp op med vss npn13G2 Nx=1 ; matches XQmd1
XQmh1 mn mp meh vss npn13G2 Nx=1 ; hold pair, same unit as the data pair
XQmh2 mp mn meh vss npn13G2 Nx=1 ; matches XQmh1
XMmc1 med cp mt vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; steers 0.4 mA, twice the replica width for twice its current at the crossing
XMmc2 meh cn mt vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches XMmc1
XMmt mt nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror ratio 4 of ib

* slave latch, transparent while in is high
XRsp vdda op vss rppd w=2u l=4.6u ; matches XRmp
XRsn vdda on vss rppd w=2u l=4.6u ; matches XRmp
XQsd1 on mp sed vss npn13G2 Nx=1 ; matches XQmd1
XQsd2 op mn sed vss npn13G2 Nx=1 ; matches XQmd1
XQsh1 on op seh vss npn13G2 Nx=1 ; matches XQmh1
XQsh2 op on seh vss npn13G2 Nx=1 ; matches XQmh1
XMsc1 sed cn st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches XMmc1
XMsc2 seh cp st vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches XMmc1
XMst st nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XMmt

* wire loads
Xw1 ip vss cparasitic c=2f
Xw2 in vss cparasitic c=2f
Xw3 cp vss cparasitic c=2f
Xw4 cn vss cparasitic c=2f
Xw5 mp vss cparasitic c=3f
Xw6 mn vss cparasitic c=3f
Xw7 op vss cparasitic c=3f
Xw8 on vss cparasitic c=3f
Xw9 med vss cparasitic c=1f
Xw10 meh vss cparasitic c=1f
Xw11 sed vss cparasitic c=1f
Xw12 seh vss cparasitic c=1f
Xw13 mt vss cparasitic c=1f
Xw14 st vss cparasitic c=1f
Xw15 nc vss cparasitic c=1f
.ends cml_div2
