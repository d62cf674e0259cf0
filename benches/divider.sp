* Divider chain from clk_out to div
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice

* fclk: input clock frequency (Hz)
.param tclk={1/fclk}
.param tstop={2n + 2.3 * 16 / fclk}
.csparam vdd_level={vdd}
.csparam fclk={fclk}
.csparam tstop={tstop}

* supplies, the divider on its own source
Vdiv vdd_div 0 {vdd}
Vbench vdd 0 {vdd}

* clock through two kit inverters, as from the CML-to-CMOS buffer
Vclk clks 0 PULSE(0 {vdd} 0.2n 30p 30p {tclk/2 - 30p} {tclk})
Xc1 clkb clks vdd 0 sg13g2_inv_2
Xc2 clk clkb vdd 0 sg13g2_inv_4
Xwc clk 0 cparasitic c=10f

* reset released at 2 ns through two kit inverters
Vrst rsts 0 PWL(0 0 2n 0 2.03n {vdd})
Xr1 rstb rsts vdd 0 sg13g2_inv_1
Xr2 rst_n rstb vdd 0 sg13g2_inv_1

* device under test
Xtspc clk q vdd_div 0 tspc_div2
Xdiv8 q rst_n s3 s2 s1 s0 div vdd_div 0 div8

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

.option method=trap
.control
set noaskquit
let half = vdd_level / 2
let tclk = 1 / fclk
let tdiv_nominal = 16 / fclk
let tmax = tclk / 200
tran $&tmax $&tstop 0 $&tmax

* check one div period, its duty and the Johnson steps
let d1 = -1
let d2 = -1
let f1 = -1
let s0r = -1
let s1r = -1
meas tran d1 when v(div)=$&half rise=1
meas tran d2 when v(div)=$&half rise=2
meas tran f1 when v(div)=$&half fall=1 td=$&d1
meas tran s0r when v(s0)=$&half rise=2
meas tran s1r when v(s1)=$&half rise=2
if d1 < 0 or d2 < 0 or f1 < 0 or s0r < 0 or s1r < 0
  echo "error: div or the state did not toggle"
  echo "div_ok = 0"
  quit 1
end
let period_error = abs((d2 - d1) / tdiv_nominal - 1)
let duty = (f1 - d1) / (d2 - d1)
let step_error = abs((s1r - s0r) * fclk / 2 - 1)
let div_ok = (period_error lt 0.01) and (abs(duty - 0.5) lt 0.02) and (step_error lt 0.05)
echo "div_duty = $&duty"
echo "div_ok = $&div_ok"
let f_div_mhz = 1 / (d2 - d1) / 1e6
echo "f_div_mhz = $&f_div_mhz"

* trace the second div edge back through q to clk
let tq_from = d2 - 2 * tclk
let tq = -1
meas tran tq when v(q)=$&half rise=1 td=$&tq_from
let tclk_from = tq - tclk
let tc = -1
meas tran tc when v(clk)=$&half rise=1 td=$&tclk_from
if tq < 0 or tc < 0
  echo "error: clk or q edge not found"
  quit 1
end
let t_clk_to_q_ps = (tq - tc) * 1e12
let t_clk_to_div_ps = (d2 - tc) * 1e12
echo "t_clk_to_q_ps = $&t_clk_to_q_ps"
echo "t_clk_to_div_ps = $&t_clk_to_div_ps"

* average divider current over one div period
meas tran idiv avg i(vdiv) from=$&d1 to=$&d2
let i_vdd_ma = -idiv * 1000
echo "i_vdd_ma = $&i_vdd_ma"
if div_ok = 0
  quit 1
end
quit 0
.endc
.end
