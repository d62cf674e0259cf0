CML divider and buffer chain
.include header.spice
.include cells.spice
.param steps_per_cycle=200
.include run.spice
* run.spice: fin (tank frequency in Hz), ampl (tank swing in V, single-ended peak),
* steps_per_cycle (largest time step a tank cycle, 200 unless given)

.param tin = {1/fin}
.csparam tin = {tin}
.csparam vddc = {vdd}
.csparam vddac = {vdda}

* supplies, one a block
Vdiv vdda_div 0 {vdda}
Vbuf vdda_buf 0 {vdda}
Vbias vdda_bias 0 {vdda}
Vvdd vdd_buf 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vosc vdda_osc 0 {vdda}

* enable through a driver resistance
Ven en_source 0 {vdd}
Ren en_source en 1k

* tank stand-in, 50 ohm and 3 fF a side
Vtp tank_p 0 dc {vdda} sin({vdda} {ampl} {fin} 0 0 0)
Vtn tank_n 0 dc {vdda} sin({vdda} {ampl} {fin} 0 0 180)
Rtp tank_p ip 50
Rtn tank_n in 50
Ctp ip 0 3f
Ctn in 0 3f

* blocks
Xbias vdda_bias 0 en ib_div ib_buf vb cgm_bias
Xdiv ip in op on ib_div vdda_div 0 cml_div2
Xbuf op on ib_buf clk_out vdda_buf vdd_buf 0 cml_cmos_buf
Xtspc clk_out q vdd_logic 0 tspc_div2

* loads: SoC wire, flip-flop clocks on q, oscillator base bias with its collectors at vdda
Xwire clk_out 0 cparasitic c=50f
Cq q 0 10f
Xosc vdda_osc vdda_osc vb vdd_logic vdd_logic vdda_osc 0 osc_core ; coarse bits 5 and 4 high for the full tail

* break the divider's symmetry at the operating point
.ic v(xdiv.mp)={vdda-0.135} v(xdiv.mn)={vdda-0.145}

.option method=trap
.tran {tin/steps_per_cycle} {40*tin} 0 {tin/steps_per_cycle}

.control
run

* stop on a failed run
let t1 = 16*tin
let t2 = 40*tin
let tend = time[length(time)-1]
if tend < 0.999*t2
  echo cml_chain: transient failed
  quit 1
end

* collect clk_out edges, rising divider output and input crossings
let vh = vddc/2
let ddiff = v(ip)-v(in)
let odiff = v(op)-v(on)
let rises = unitvec(64)*0
let falls = unitvec(64)*0
let orise = unitvec(128)*0
let icross = unitvec(256)*0
let nr = 0
let nf = 0
let no = 0
let ni = 0
let k = 1
while k <= 64
  let tk = -1
  meas tran tk when v(clk_out)=vh rise=$&k
  if tk < 0
    break
  end
  if tk > t1
    let rises[nr] = tk
    let nr = nr + 1
  end
  let k = k + 1
end
let k = 1
while k <= 64
  let tk = -1
  meas tran tk when v(clk_out)=vh fall=$&k
  if tk < 0
    break
  end
  if tk > t1
    let falls[nf] = tk
    let nf = nf + 1
  end
  let k = k + 1
end
let k = 1
while k <= 128
  let tk = -1
  meas tran tk when odiff=0 rise=$&k
  if tk < 0
    break
  end
  let orise[no] = tk
  let no = no + 1
  let k = k + 1
end
let k = 1
while k <= 256
  let tk = -1
  meas tran tk when ddiff=0 cross=$&k
  if tk < 0
    break
  end
  let icross[ni] = tk
  let ni = ni + 1
  let k = k + 1
end
if nr < 4
  echo cml_chain: too few clk_out edges
  echo div_ok = 0
  quit 1
end

* check every period and the edge count against fin/2
let tout = 2*tin
let div_ok = 1
if abs(nr - (t2-t1)/tout) > 1
  let div_ok = 0
end
let j = 1
while j < nr
  if abs((rises[j]-rises[j-1])/tout - 1) > 0.02
    let div_ok = 0
  end
  let j = j + 1
end

* pair each rise with its fall, divider edge and input crossing
let hsum = 0
let hn = 0
let dsum = 0
let dn = 0
let j = 0
while j < nr - 1
  let m = 0
  while m < nf
    if falls[m] > rises[j]
      if falls[m] < rises[j+1]
        let hsum = hsum + falls[m] - rises[j]
        let hn = hn + 1
      end
    end
    let m = m + 1
  end
  let tx = -1
  let m = 0
  while m < no
    if orise[m] < rises[j]
      let tx = orise[m]
    end
    let m = m + 1
  end
  let tc = -1
  let m = 0
  while m < ni
    if icross[m] < tx
      let tc = icross[m]
    end
    let m = m + 1
  end
  if tc > 0
    let dsum = dsum + rises[j] - tc
    let dn = dn + 1
  end
  let j = j + 1
end
if hn < 1
  let div_ok = 0
  let hn = 1
end
if dn < 1
  let div_ok = 0
  let dn = 1
end
let f_out_ghz = 1e-9*(nr-1)/(rises[nr-1]-rises[0])
let t_delay_ps = 1e12*dsum/dn
let duty_pct = 100*hsum/hn/tout
echo div_ok = $&div_ok
echo f_out_ghz = $&f_out_ghz
echo t_delay_ps = $&t_delay_ps
echo duty_pct = $&duty_pct

* average supply currents over whole output cycles
let ta = rises[0]
let tb = rises[nr-1]
let idiv = 1
let ibufa = 1
let ibias = 1
let ibufd = 1
meas tran idiv avg i(Vdiv) from=$&ta to=$&tb
meas tran ibufa avg i(Vbuf) from=$&ta to=$&tb
meas tran ibias avg i(Vbias) from=$&ta to=$&tb
meas tran ibufd avg i(Vvdd) from=$&ta to=$&tb
if idiv > 0 | ibufa > 0 | ibias > 0 | ibufd > 0
  echo cml_chain: supply current measure failed
  quit 1
end
let i_vdda_ma = -1e3*(idiv+ibufa+ibias)
let i_vdd_ma = -1e3*ibufd
let i_div_ma = -1e3*idiv
let i_buf_vdda_ma = -1e3*ibufa
let i_bias_ma = -1e3*ibias
echo i_vdda_ma = $&i_vdda_ma
echo i_vdd_ma = $&i_vdd_ma
echo i_div_ma = $&i_div_ma
echo i_buf_vdda_ma = $&i_buf_vdda_ma
echo i_bias_ma = $&i_bias_ma

* find the least npn Vce after 16 input cycles
let w = time ge t1
let big = 10*(1-w)
let vce = vecmin(v(xdiv.mn)-v(xdiv.med)+big)
let vce = min(vce, vecmin(v(xdiv.mp)-v(xdiv.med)+big))
let vce = min(vce, vecmin(v(xdiv.mn)-v(xdiv.meh)+big))
let vce = min(vce, vecmin(v(xdiv.mp)-v(xdiv.meh)+big))
let vce = min(vce, vecmin(v(on)-v(xdiv.sed)+big))
let vce = min(vce, vecmin(v(op)-v(xdiv.sed)+big))
let vce = min(vce, vecmin(v(on)-v(xdiv.seh)+big))
let vce = min(vce, vecmin(v(op)-v(xdiv.seh)+big))
let vce_div = vce
let vce_buf = vecmin(v(xbuf.bn)-v(xbuf.et)+big)
let vce_buf = min(vce_buf, vecmin(v(xbuf.bp)-v(xbuf.et)+big))
let vce = min(vce, vce_buf)
let vce_min_v = vce
echo vce_min_v = $&vce_min_v
echo vce_min_div_v = $&vce_div
echo vce_min_buf_v = $&vce_buf

* find the worst lv terminal difference on the 1.5 V side over the whole run
let vlv = vecmax(abs(v(ib_div)))
let vlv = max(vlv, vecmax(abs(v(xdiv.nb))))
let vlv = max(vlv, vecmax(abs(v(xdiv.nc))))
let vlv = max(vlv, vecmax(abs(v(ib_div)-v(xdiv.nb))))
let vlv = max(vlv, vecmax(abs(v(ib_div)-v(xdiv.nc))))
let vlv = max(vlv, vecmax(abs(v(xdiv.nb)-v(xdiv.nc))))
let vlv = max(vlv, vecmax(abs(v(xdiv.mt))))
let vlv = max(vlv, vecmax(abs(v(xdiv.st))))
let vlv = max(vlv, vecmax(abs(v(xdiv.med))))
let vlv = max(vlv, vecmax(abs(v(xdiv.meh))))
let vlv = max(vlv, vecmax(abs(v(xdiv.sed))))
let vlv = max(vlv, vecmax(abs(v(xdiv.seh))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cp))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cn))))
let vlv = max(vlv, vecmax(abs(v(xdiv.mt)-v(xdiv.nb))))
let vlv = max(vlv, vecmax(abs(v(xdiv.st)-v(xdiv.nb))))
let vlv = max(vlv, vecmax(abs(v(xdiv.med)-v(xdiv.cp))))
let vlv = max(vlv, vecmax(abs(v(xdiv.meh)-v(xdiv.cn))))
let vlv = max(vlv, vecmax(abs(v(xdiv.sed)-v(xdiv.cn))))
let vlv = max(vlv, vecmax(abs(v(xdiv.seh)-v(xdiv.cp))))
let vlv = max(vlv, vecmax(abs(v(xdiv.med)-v(xdiv.mt))))
let vlv = max(vlv, vecmax(abs(v(xdiv.meh)-v(xdiv.mt))))
let vlv = max(vlv, vecmax(abs(v(xdiv.sed)-v(xdiv.st))))
let vlv = max(vlv, vecmax(abs(v(xdiv.seh)-v(xdiv.st))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cp)-v(xdiv.mt))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cn)-v(xdiv.mt))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cp)-v(xdiv.st))))
let vlv = max(vlv, vecmax(abs(v(xdiv.cn)-v(xdiv.st))))
let vlv = max(vlv, vecmax(abs(v(ib_buf))))
let vlv = max(vlv, vecmax(abs(v(xbuf.et))))
let vlv = max(vlv, vecmax(abs(v(xbuf.et)-v(ib_buf))))
let v_lv_max_cml_v = vlv
echo v_lv_max_cml_v = $&v_lv_max_cml_v

* add the 1.2 V inverters, whose coupled inputs may overshoot vdd
let vlv = max(vlv, vecmax(abs(v(vdd_buf))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xp))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xn))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xp)-v(vdd_buf))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xn)-v(vdd_buf))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xp)-v(xbuf.yp))))
let vlv = max(vlv, vecmax(abs(v(xbuf.xn)-v(xbuf.yn))))
let v_lv_max_v = vlv
echo v_lv_max_v = $&v_lv_max_v

* find the tank load from the fundamental admittance into ip
let idivp = (v(tank_p)-v(ip))/50 - 3f*deriv(v(ip))
let vac = v(ip) - vddac
let ic = idivp*cos(2*pi*time/tin)
let is = idivp*sin(2*pi*time/tin)
let vc = vac*cos(2*pi*time/tin)
let vs = vac*sin(2*pi*time/tin)
let icos = 0
let isin = 0
let vcos = 0
let vsin = 0
meas tran icos integ ic from=$&t1 to=$&t2
meas tran isin integ is from=$&t1 to=$&t2
meas tran vcos integ vc from=$&t1 to=$&t2
meas tran vsin integ vs from=$&t1 to=$&t2
let vpow = vsin*vsin + vcos*vcos
if vpow = 0
  echo cml_chain: tank load measure failed
  quit 1
end
let c_tank_ff = 1e15*(icos*vsin - isin*vcos)/vpow/(2*pi/tin)
let g_tank_us = 1e6*(icos*vcos + isin*vsin)/vpow
echo c_tank_ff = $&c_tank_ff
echo g_tank_us = $&g_tank_us

wrdata clk_out.txt v(clk_out)
.endc
.end
