* Detector bench circuit

* supplies
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vsrc vsrc 0 {vdd}

* reference pin from a 50 ohm source, edges placed by the decks
Vref refs 0 PULSE(0 {vdd} 1n 30p 30p 3.97n 8n)
Rref refs ref 50

* reference path, its detector net and the logic's clock
Xref ref ref_det ref_clk vdd_buf 0 ref_buf
Vpinr ref_det refp 0
Xtree tree ref_clk vsrc 0 sg13g2_buf_4 ; stands in for the root of the logic's clock tree
Xwclk ref_clk 0 cparasitic c=20f ; route to the logic
Xwtree tree 0 cparasitic c=100f ; first level of the clock tree

* div from a stand-in for the last flip-flop through div8's detector driver
Vdiv divs 0 PULSE(0 {vdd} 0.1n 30p 30p 3.97n 8n)
Rdiv divs divd 200
Xq s3 divd vsrc 0 sg13g2_buf_1 ; stands in for div8's last flip-flop output
Xws3 s3 0 cparasitic c=1.5f
Xdrive s3 div_det vsrc 0 div8_drive
Vpind div_det divp 0

* device under test and its load
Xdut refp divp early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin, larger
Xwe early 0 cparasitic c=10f

.option method=trap
