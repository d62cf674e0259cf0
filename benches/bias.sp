Constant-gm bias with its loads
.include header.spice
.include cells.spice
.include run.spice
* run.spice: no parameters used

* supplies, the bias cell alone on Vbias
Vbias vdda_bias 0 {vdda}
Vload vdda_load 0 {vdda}
Vlatch vdda_latch 0 {vdda}
Vvdd vdd_load 0 {vdd}

* enable, high for .op, rising at 20 ns in the transient
Ven en_source 0 dc {vdd} pulse(0 {vdd} 20n 50p 50p 1 2)
Ren en_source en 1k

* bias cell and its loads, tank nodes at their DC level
Xbias vdda_bias 0 en ib_div ib_buf vb cgm_bias
Xdiv vdda_load vdda_load op on ib_div vdda_latch 0 cml_div2
Xbuf op on ib_buf clk_out vdda_load vdd_load 0 cml_cmos_buf
Xosc vdda_load vdda_load vb vdd_load vdd_load vdda_load 0 osc_core ; coarse bits 5 and 4 high for the full tail
Xwire clk_out 0 cparasitic c=50f

* probe current for the vb source impedance
Itest vb 0 dc 0

.save all @n.xbias.xpdiv.nsg13_hv_pmos[ids] @n.xbias.xpbuf.nsg13_hv_pmos[ids]
.option method=trap

.control
* measure the enabled operating point
op
let vbop = -1
let vbop = v(vb)
if vbop < 0
  echo bias: operating point failed
  quit 1
end
let ib_div_ua = 1e6*@n.xbias.xpdiv.nsg13_hv_pmos[ids]
let ib_buf_ua = 1e6*@n.xbias.xpbuf.nsg13_hv_pmos[ids]
let vb_v = v(vb)
let i_vdda_ma = -1e3*i(Vbias)
let i_vb_load_ua = 1e6*(@n.xbias.xmp.nsg13_hv_pmos[ids] - @q.xbias.xqs.qnpn13g2[ic] - @q.xbias.xqs.qnpn13g2[ib] - @q.xbias.xq3.qnpn13g2[ic])
echo ib_div_ua = $&ib_div_ua
echo ib_buf_ua = $&ib_buf_ua
echo vb_v = $&vb_v
echo i_vdda_ma = $&i_vdda_ma
echo i_vb_load_ua = $&i_vb_load_ua
set vbop = $&vbop
set ibop = $&ib_div_ua

* find the vb source impedance from a 20 uA step
alter Itest dc = 20u
op
let vb_zout_ohm = ($vbop - v(vb))/20u
echo vb_zout_ohm = $&vb_zout_ohm
alter Itest dc = 0

* unpower the latches, which ring without a tank, and leave the ib port as it is
alter Vlatch dc = 0

* start from off and raise en at 20 ns
tran 0.5n 1u 0 0.5n
let tend = time[length(time)-1]
if tend < 0.999u
  echo bias: transient failed
  quit 1
end
let ioff = @n.xbias.xpdiv.nsg13_hv_pmos[ids]
let ib_off_ua = 1e6*ioff[0]
let vboff = v(vb)
let vb_off_v = vboff[0]
echo ib_off_ua = $&ib_off_ua
echo vb_off_v = $&vb_off_v

* check both outputs within 2 % of the operating point after 1 us
let idiv = 1e6*@n.xbias.xpdiv.nsg13_hv_pmos[ids]
let vbset = 0.98*$vbop
let tvb = -1
meas tran tvb when v(vb)=vbset rise=1
let ibend = idiv[length(idiv)-1]
let vbend = vboff[length(vboff)-1]
let startup_ok = 1
if tvb < 0
  let startup_ok = 0
end
if abs(ibend/$ibop - 1) > 0.02
  let startup_ok = 0
end
if abs(vbend/$vbop - 1) > 0.02
  let startup_ok = 0
end
if ib_off_ua > 0.1
  let startup_ok = 0
end
if vb_off_v > 0.05
  let startup_ok = 0
end
let t_start_ns = 1e9*(tvb - 20n)
echo t_start_ns = $&t_start_ns
echo startup_ok = $&startup_ok
wrdata bias_start.txt v(vb) v(ib_div) v(xbias.pg)
.endc
.end
