* div8 from an unused state, then reset
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

Vdd vdd 0 {vdd}

* clock at 1 GHz through two kit inverters, the last as strong as tspc_div2's output
Vclk clks 0 PULSE(0 {vdd} 1n 35p 35p 465p 1n)
Xc1 clkb clks vdd 0 sg13g2_inv_2 ; fanout of two into Xc2
Xc2 clk clkb vdd 0 sg13g2_inv_4 ; 4.48 and 2.96 um, about tspc_div2's XP7 and XN7

* reset after 17 clocks for 7.5 ns, released in the clock's low half
Vrst rsts 0 PWL(0 {vdd} 17.25n {vdd} 17.28n 0 24.75n 0 24.78n {vdd})
Xr rst_n rsts vdd 0 sg13g2_buf_2 ; the logic's output cell on every port

* device under test
Xdiv8 clk rst_n s3 s2 s1 s0 div vdd 0 div8

* state loads, a kit inverter and wire each
Xl3 l3 s3 vdd 0 sg13g2_inv_1
Xl2 l2 s2 vdd 0 sg13g2_inv_1
Xl1 l1 s1 vdd 0 sg13g2_inv_1
Xl0 l0 s0 vdd 0 sg13g2_inv_1
Xw3 s3 0 cparasitic c=5f
Xw2 s2 0 cparasitic c=5f
Xw1 s1 0 cparasitic c=5f
Xw0 s0 0 cparasitic c=5f

* detector as the div load, its ref at 125 MHz through 200 ohm
Vref refs 0 PULSE(0 {vdd} 3n 30p 30p 3.97n 8n)
Rref refs ref 200
Xbbpd ref div early vdd 0 bbpd
Xle le early vdd 0 sg13g2_inv_1

* start in the unused state 0100 (s0 s1 s2 s3)
* The clock is low at the operating point, so each slave node holds the
* inverse of its flip-flop's output and each master node already follows its
* input, the next state 1010.
.ic v(xdiv8.sl0)={vdd} v(xdiv8.sl1)=0 v(xdiv8.sl2)={vdd} v(xdiv8.sl3)={vdd}
.ic v(xdiv8.x0.m)={vdd} v(xdiv8.x1.m)=0 v(xdiv8.x2.m)={vdd} v(xdiv8.x3.m)=0

.option method=trap
.control
set noaskquit
tran 5p 35n 0 20p

* write the waveforms on an even grid
linearize v(clk) v(rst_n) v(s0) v(s1) v(s2) v(s3) v(div)
set wr_singlescale
set wr_vecnames
wrdata div8_unused.txt v(clk) v(rst_n) v(s0) v(s1) v(s2) v(s3) v(div)
* count the points written
let points = length(time)
echo "div8_unused_points = $&points"
quit 0
.endc
.end
