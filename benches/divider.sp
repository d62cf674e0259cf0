* Divider chain from clk_out to div
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.param steps_per_cycle=200
.include run.spice

* fclk: input clock frequency (Hz)
* steps_per_cycle: largest time step a clock cycle, 200 unless given
.param tclk={1/fclk}
.param tstop={2n + 2.3 * 16 / fclk}
.csparam vdd_level={vdd}
.csparam fclk={fclk}
.csparam tstop={tstop}
.csparam steps_per_cycle={steps_per_cycle}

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
let tmax = tclk / steps_per_cycle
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
let t_div8_clk_to_div_ps = (d2 - tq) * 1e12
echo "t_div8_clk_to_div_ps = $&t_div8_clk_to_div_ps"

* trace every state line's edges back to q
let qperiod = 2 * tclk
let state_min = 1
let state_max = 0
foreach line s0 s1 s2 s3
  foreach way rise fall
    let te = -1
    let tqs = -1
    meas tran te when v($line)=$&half $way=1 td=$&d1
    let tqs_from = te - qperiod
    meas tran tqs when v(q)=$&half rise=1 td=$&tqs_from
    if te < 0 or tqs < 0
      echo "error: no $way of $line traced to q"
      quit 1
    end
    let state_min = min(state_min, te - tqs)
    let state_max = max(state_max, te - tqs)
  end
end
let t_div8_clk_to_state_min_ps = state_min * 1e12
let t_div8_clk_to_state_max_ps = state_max * 1e12
echo "t_div8_clk_to_state_min_ps = $&t_div8_clk_to_state_min_ps"
echo "t_div8_clk_to_state_max_ps = $&t_div8_clk_to_state_max_ps"

* edges at the detector pin and at q, 10 to 90 %
let low = vdd_level / 10
let high = vdd_level * 9 / 10
let rise_from = d2 - 300p
let fall_from = f1 - 300p
let q_fall_from = tq + 0.5 * tclk
let div_rise = -1
let div_fall = -1
let q_rise = -1
let q_fall = -1
meas tran div_rise trig v(div) val=$&low rise=1 td=$&rise_from targ v(div) val=$&high rise=1 td=$&rise_from
meas tran div_fall trig v(div) val=$&high fall=1 td=$&fall_from targ v(div) val=$&low fall=1 td=$&fall_from
meas tran q_rise trig v(q) val=$&low rise=1 td=$&tclk_from targ v(q) val=$&high rise=1 td=$&tclk_from
meas tran q_fall trig v(q) val=$&high fall=1 td=$&q_fall_from targ v(q) val=$&low fall=1 td=$&q_fall_from
if div_rise < 0 or div_fall < 0 or q_rise < 0 or q_fall < 0
  echo "error: an edge of div or q not found"
  quit 1
end
let t_div_rise_ps = div_rise * 1e12
let t_div_fall_ps = div_fall * 1e12
let t_q_rise_ps = q_rise * 1e12
let t_q_fall_ps = q_fall * 1e12
echo "t_div_rise_ps = $&t_div_rise_ps"
echo "t_div_fall_ps = $&t_div_fall_ps"
echo "t_q_rise_ps = $&t_q_rise_ps"
echo "t_q_fall_ps = $&t_q_fall_ps"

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
