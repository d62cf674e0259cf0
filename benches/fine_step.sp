* fine bank step
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* c5v c4v c3v: coarse bits 5, 4 and 3 seen by the bank, 0 or 1
* ctank: differential tank capacitance at typ for step_ppm, coarse bits included
* ctrack: 1 scales ctank with the corner's cmim area capacitance, 0 takes it as given
* amp: tank swing of each side in the voltage check, volts peak
* tstop: length of the voltage check transient, 0 skips it, 30n or more
.param c5v=0 c4v=0 c3v=0 ctank=1.1273p ctrack=1 amp=0.5 tstop=0
.include run.spice
.param ctankc={ctank*(ctrack*cap_carea/1.5e-15+1-ctrack)}
.param tsw={max(tstop-10n,5n)}

* hand parameters to the control section
Rpctank pctank 0 {ctankc*1e15}
Rpstop pstop 0 {tstop*1e9+1}
Rpsw psw 0 {tsw*1e9}
Rpvdd pvdd 0 {vdd}

* supplies
Vdd vdd 0 {vdd}

* Hold both tank nodes at vdda like the coil's centre tap. The small-signal
* drive is differential, the swing source carries the voltage check and is
* zero at the operating point.
Vta ta1 0 dc {vdda} ac 0.5
Vtb tb1 0 dc {vdda} ac 0.5 180
Bta ta ta1 v=amp*min(time/4n,1)*sin(2*pi*4e9*time)
Btb tb tb1 v=-amp*min(time/4n,1)*sin(2*pi*4e9*time)

* codes through 200 ohm, fine 21 to 42 and prop on 10 ns before the end of the transient
Vf0 f0s 0 dc 0 pwl(0 {vdd} {tsw} {vdd} {tsw+30p} 0)
Vf1 f1s 0 dc 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})
Vf2 f2s 0 dc 0 pwl(0 {vdd} {tsw} {vdd} {tsw+30p} 0)
Vf3 f3s 0 dc 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})
Vf4 f4s 0 dc 0 pwl(0 {vdd} {tsw} {vdd} {tsw+30p} 0)
Vf5 f5s 0 dc 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})
Vpr prs 0 dc 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})
Vc3 c3s 0 dc {c3v*vdd}
Vc4 c4s 0 dc {c4v*vdd}
Vc5 c5s 0 dc {c5v*vdd}
Rf0 f0s f0 200
Rf1 f1s f1 200
Rf2 f2s f2 200
Rf3 f3s f3 200
Rf4 f4s f4 200
Rf5 f5s f5 200
Rpr prs prop 200
Rc3 c3s c3 200
Rc4 c4s c4 200
Rc5 c5s c5 200

Xbank ta tb f5 f4 f3 f2 f1 f0 prop c5 c4 c3 vdd 0 fine_bank

* Start the switch nodes near their held bias, which the clamps reach only
* after some 100 ns from the operating point. Nodes that are grounded drain at once.
.ic v(xbank.xu00.nat)=0.5 v(xbank.xu00.nbt)=0.5 v(xbank.xu00.nab)=0.5 v(xbank.xu00.nbb)=0.5
.ic v(xbank.xu01.nat)=0.5 v(xbank.xu01.nbt)=0.5 v(xbank.xu01.nab)=0.5 v(xbank.xu01.nbb)=0.5
.ic v(xbank.xu02.nat)=0.5 v(xbank.xu02.nbt)=0.5 v(xbank.xu02.nab)=0.5 v(xbank.xu02.nbb)=0.5
.ic v(xbank.xu03.nat)=0.5 v(xbank.xu03.nbt)=0.5 v(xbank.xu03.nab)=0.5 v(xbank.xu03.nbb)=0.5
.ic v(xbank.xu04.nat)=0.5 v(xbank.xu04.nbt)=0.5 v(xbank.xu04.nab)=0.5 v(xbank.xu04.nbb)=0.5
.ic v(xbank.xu05.nat)=0.5 v(xbank.xu05.nbt)=0.5 v(xbank.xu05.nab)=0.5 v(xbank.xu05.nbb)=0.5
.ic v(xbank.xu0p.nat)=0.5 v(xbank.xu0p.nbt)=0.5 v(xbank.xu0p.nab)=0.5 v(xbank.xu0p.nbb)=0.5
.ic v(xbank.xu30.nat)=0.5 v(xbank.xu30.nbt)=0.5 v(xbank.xu30.nab)=0.5 v(xbank.xu30.nbb)=0.5
.ic v(xbank.xu31.nat)=0.5 v(xbank.xu31.nbt)=0.5 v(xbank.xu31.nab)=0.5 v(xbank.xu31.nbb)=0.5
.ic v(xbank.xu32.nat)=0.5 v(xbank.xu32.nbt)=0.5 v(xbank.xu32.nab)=0.5 v(xbank.xu32.nbb)=0.5
.ic v(xbank.xu33.nat)=0.5 v(xbank.xu33.nbt)=0.5 v(xbank.xu33.nab)=0.5 v(xbank.xu33.nbb)=0.5
.ic v(xbank.xu34.nat)=0.5 v(xbank.xu34.nbt)=0.5 v(xbank.xu34.nab)=0.5 v(xbank.xu34.nbb)=0.5
.ic v(xbank.xu35.nat)=0.5 v(xbank.xu35.nbt)=0.5 v(xbank.xu35.nab)=0.5 v(xbank.xu35.nbb)=0.5
.ic v(xbank.xu40.nat)=0.5 v(xbank.xu40.nbt)=0.5 v(xbank.xu40.nab)=0.5 v(xbank.xu40.nbb)=0.5
.ic v(xbank.xu41.nat)=0.5 v(xbank.xu41.nbt)=0.5 v(xbank.xu41.nab)=0.5 v(xbank.xu41.nbb)=0.5
.ic v(xbank.xu42.nat)=0.5 v(xbank.xu42.nbt)=0.5 v(xbank.xu42.nab)=0.5 v(xbank.xu42.nbb)=0.5
.ic v(xbank.xu43.nat)=0.5 v(xbank.xu43.nbt)=0.5 v(xbank.xu43.nab)=0.5 v(xbank.xu43.nbb)=0.5
.ic v(xbank.xu44.nat)=0.5 v(xbank.xu44.nbt)=0.5 v(xbank.xu44.nab)=0.5 v(xbank.xu44.nbb)=0.5
.ic v(xbank.xu45.nat)=0.5 v(xbank.xu45.nbt)=0.5 v(xbank.xu45.nab)=0.5 v(xbank.xu45.nbb)=0.5
.ic v(xbank.xu4p.nat)=0.5 v(xbank.xu4p.nbt)=0.5 v(xbank.xu4p.nab)=0.5 v(xbank.xu4p.nbb)=0.5
.ic v(xbank.xu50.nat)=0.5 v(xbank.xu50.nbt)=0.5 v(xbank.xu50.nab)=0.5 v(xbank.xu50.nbb)=0.5
.ic v(xbank.xu51.nat)=0.5 v(xbank.xu51.nbt)=0.5 v(xbank.xu51.nab)=0.5 v(xbank.xu51.nbb)=0.5
.ic v(xbank.xu52.nat)=0.5 v(xbank.xu52.nbt)=0.5 v(xbank.xu52.nab)=0.5 v(xbank.xu52.nbb)=0.5
.ic v(xbank.xu53.nat)=0.5 v(xbank.xu53.nbt)=0.5 v(xbank.xu53.nab)=0.5 v(xbank.xu53.nbb)=0.5
.ic v(xbank.xu54.nat)=0.5 v(xbank.xu54.nbt)=0.5 v(xbank.xu54.nab)=0.5 v(xbank.xu54.nbb)=0.5
.ic v(xbank.xu55.nat)=0.5 v(xbank.xu55.nbt)=0.5 v(xbank.xu55.nab)=0.5 v(xbank.xu55.nbb)=0.5
.ic v(xbank.xu5p.nat)=0.5 v(xbank.xu5p.nbt)=0.5 v(xbank.xu5p.nab)=0.5 v(xbank.xu5p.nbb)=0.5

.option method=trap
.control
set num_threads=1
let freq = 4e9
let cap = vector(65)
let gdiff = vector(65)
let vhigh = @rpvdd[resistance]

* sweep every fine code, then prop alone
let k = 0
while k < 65
  let code = k
  let pv = 0
  if k = 64
    let code = 0
    let pv = vhigh
  end
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  alter vf0 dc = b0*vhigh
  alter vf1 dc = b1*vhigh
  alter vf2 dc = b2*vhigh
  alter vf3 dc = b3*vhigh
  alter vf4 dc = b4*vhigh
  alter vf5 dc = b5*vhigh
  alter vpr dc = pv
  ac lin 1 4e9 4e9
  let ydiff = -i(vta)
  set acplot = $curplot
  setplot const
  let cap[k] = imag({$acplot}.ydiff)/(2*pi*freq)
  let gdiff[k] = real({$acplot}.ydiff)
  destroy $acplot
  let k = k + 1
end

* weights and steps
let c0 = cap[0]
let ct = @rpctank[resistance]*1e-15
let out_c_fixed = c0*1e15
echo "c_fixed_ff = $&out_c_fixed"
let w = cap[1] - c0
let out_w_f0 = w*1e15
echo "w_f0_ff = $&out_w_f0"
let w = cap[2] - c0
let out_w_f1 = w*1e15
echo "w_f1_ff = $&out_w_f1"
let w = cap[4] - c0
let out_w_f2 = w*1e15
echo "w_f2_ff = $&out_w_f2"
let w = cap[8] - c0
let out_w_f3 = w*1e15
echo "w_f3_ff = $&out_w_f3"
let w = cap[16] - c0
let out_w_f4 = w*1e15
echo "w_f4_ff = $&out_w_f4"
let w = cap[32] - c0
let out_w_f5 = w*1e15
echo "w_f5_ff = $&out_w_f5"
let w = cap[64] - c0
let out_w_prop = w*1e15
echo "w_prop_ff = $&out_w_prop"
let out_prop = w/ct*1e6
echo "prop_ppm = $&out_prop"
let steps = cap[1,63] - cap[0,62]
let out_step = (cap[63]-c0)/63/ct*1e6
echo "step_ppm = $&out_step"
let out_step_min = vecmin(steps)/ct*1e6
echo "step_min_ppm = $&out_step_min"
let out_step_max = vecmax(steps)/ct*1e6
echo "step_max_ppm = $&out_step_max"

* parallel resistance at 4 GHz, differential
let out_rp_code0 = 1/gdiff[0]/1e3
echo "rp_code0_kohm = $&out_rp_code0"
let out_rp_code63 = 1/gdiff[63]/1e3
echo "rp_code63_kohm = $&out_rp_code63"

* thin-oxide check on every switch node, from the end of the swing ramp;
* the troughs of the 10 ns before the code change show the held bias
let tend = (@rpstop[resistance]-1)*1e-9
let tswitch = @rpsw[resistance]*1e-9
let thold = tswitch - 10n
if tend > 0
  tran 5p $&tend 0 5p
  let vmax = 0
  let vmin = 10
  let vmin_hold = 10
  foreach u 00 01 02 03 04 05 0p 30 31 32 33 34 35 40 41 42 43 44 45 4p 50 51 52 53 54 55 5p
    foreach n nat nbt nab nbb
      meas tran hi max v(xbank.xu{$u}.{$n}) from=6n to=$&tend
      meas tran lo min v(xbank.xu{$u}.{$n}) from=6n to=$&tend
      if hi > vmax
        let vmax = hi
      end
      if lo < vmin
        let vmin = lo
      end
    end
    * the released node of a pair sits higher than the grounded one
    foreach s t b
      meas tran avga avg v(xbank.xu{$u}.na{$s}) from=$&thold to=$&tswitch
      meas tran avgb avg v(xbank.xu{$u}.nb{$s}) from=$&thold to=$&tswitch
      meas tran mina min v(xbank.xu{$u}.na{$s}) from=$&thold to=$&tswitch
      meas tran minb min v(xbank.xu{$u}.nb{$s}) from=$&thold to=$&tswitch
      let lohold = minb
      if avga > avgb
        let lohold = mina
      end
      if lohold < vmin_hold
        let vmin_hold = lohold
      end
    end
  end
  meas tran vkmax max v(xbank.vk) from=6n to=$&tend
  let vworst = vhigh
  if vmax > vworst
    let vworst = vmax
  end
  if vkmax - vmin > vworst
    let vworst = vkmax - vmin
  end
  echo "v_node_max = $&vmax"
  echo "v_node_min = $&vmin"
  echo "v_released_min_held = $&vmin_hold"
  echo "v_clamp_rail = $&vkmax"
  echo "v_lv_worst = $&vworst"
end
.endc
.end
