* Registered line of the logic into the fine bank
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include logic_lines.sp
* wire_on31, wire_off31, wire_on41, wire_off41: each line's routed wire, from the flow's table of loads

.param tclk1=0.6n
.param tclk2=2.6n
.param tstop=4.6n
.csparam vdd_level={vdd}
.csparam tclk1={tclk1}
.csparam tclk2={tclk2}
.csparam tstop={tstop}

* supplies
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}

* Hold the tank at its centre tap
Vta ta 0 {vdda}
Vtb tb 0 {vdda}

* Reference edges at the logic's clock pin, each 40 ps as from ref_buf
Vclk clk_source 0 PWL(0 0 {tclk1} 0 {tclk1+40p} {vdd} {tclk1+1n} {vdd} {tclk1+1.04n} 0
+ {tclk2} 0 {tclk2+40p} {vdd})
Rclk clk_source clk_pin 100

* Routed clock path from the pin to the line flip-flops
* The flow's clock tree holds five sg13g2_buf_16 from ref_clk to a line
* flip-flop. Each stage carries the load that the routed tree gives it at
* slow, less the next stage's input.
Xtree0 tree0 clk_pin vdd 0 sg13g2_buf_16 ; root buffer
Ctree0 tree0 0 48f ; three more buf_16 and the wire, 65 fF in all
Xtree1 tree1 tree0 vdd 0 sg13g2_buf_16 ; second level
Ctree1 tree1 0 15f ; one more buf_16 and the wire, 32 fF in all
Xtree2 tree2 tree1 vdd 0 sg13g2_buf_16 ; third level
Ctree2 tree2 0 15f ; one more buf_16 and the wire, 32 fF in all
Xtree3 tree3 tree2 vdd 0 sg13g2_buf_16 ; fourth level
Ctree3 tree3 0 51f ; four more buf_16 and the wire, 68 fF in all
Xtree4 clk_leaf tree3 vdd 0 sg13g2_buf_16 ; leaf buffer of up to eight line flip-flops
Cleaf clk_leaf 0 11.6f ; four more flip-flops' clock pins (2.6 fF each) and the wire, 22 fF in all

* Data of the line flip-flops: each on line rises at the first edge and falls at the second,
* and each off line, whose flip-flop stores its complement, the other way
Von_data on_data 0 PWL(0 0 {tclk1-0.5n} 0 {tclk1-0.47n} {vdd} {tclk2-0.5n} {vdd} {tclk2-0.47n} 0)

* Reset of the line flip-flops before the first edge
Vrst rst_n 0 PWL(0 0 0.2n 0 0.23n {vdd})

* Line flip-flops, line cells and routed lines of units 31 and 41, one unit
* of each drive of the logic. Unit 31 is the coarse bit 4 group's prop unit,
* whose lines toggle in the track gear, a light line (about 40 fF in the drawn
* bank) on sg13g2_buf_8 and inv_8; unit 41 the coarse bit 5 group's last
* thermometer unit, a heavy line (about 240 fF) on sg13g2_buf_16 and inv_16.
* Every flip-flop resets low; an off line's flip-flop stores its complement
* and leaves through an inverter, as in the logic.
Xff_on31 q_on31 clk_leaf on_data rst_n vdd 0 sg13g2_dfrbpq_2 ; line flip-flop
Xff_off31 q_off31 clk_leaf on_data rst_n vdd 0 sg13g2_dfrbpq_2 ; line flip-flop, stores the off line's complement
Xff_on41 q_on41 clk_leaf on_data rst_n vdd 0 sg13g2_dfrbpq_2 ; line flip-flop
Xff_off41 q_off41 clk_leaf on_data rst_n vdd 0 sg13g2_dfrbpq_2 ; line flip-flop, stores the off line's complement
Xcell_on31 on31 q_on31 vdd 0 sg13g2_buf_8 ; line cell of a light line that resets low, as in the logic
Xcell_off31 off31 q_off31 vdd 0 sg13g2_inv_8 ; line cell of a light line that resets high, as in the logic
Xcell_on41 on41 q_on41 vdd 0 sg13g2_buf_16 ; line cell of a heavy line that resets low, as in the logic
Xcell_off41 off41 q_off41 vdd 0 sg13g2_inv_16 ; line cell of a heavy line that resets high, as in the logic
Xron31 on31 0 logic_route c_wire={wire_on31}
Xroff31 off31 0 logic_route c_wire={wire_off31}
Xron41 on41 0 logic_route c_wire={wire_on41}
Xroff41 off41 0 logic_route c_wire={wire_off41}

* Bank with units 31 and 41 driven and every other unit dead
Xfine ta tb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on31 0 0 0 0 0 0 0 0 0 on41 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd off31 vdd vdd vdd vdd vdd vdd vdd vdd vdd off41 vdd
+ vdd 0 fine_bank

* Line cells alone, held high and held low, for their own admittance
Xhigh_buf_8 out_high_buf_8 vdd vdd 0 sg13g2_buf_8
Xlow_buf_8 out_low_buf_8 0 vdd 0 sg13g2_buf_8
Xhigh_inv_8 out_high_inv_8 0 vdd 0 sg13g2_inv_8
Xlow_inv_8 out_low_inv_8 vdd vdd 0 sg13g2_inv_8
Xhigh_buf_16 out_high_buf_16 vdd vdd 0 sg13g2_buf_16
Xlow_buf_16 out_low_buf_16 0 vdd 0 sg13g2_buf_16
Xhigh_inv_16 out_high_inv_16 0 vdd 0 sg13g2_inv_16
Xlow_inv_16 out_low_inv_16 vdd vdd 0 sg13g2_inv_16

* Switch of the bank alone, for its threshold
Vgate gate 0 0
Vdrain drain 0 50m
XMswitch drain gate 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1 ; a bank switch of the typical width

* test currents of the .ac runs
Ihigh_buf_8 0 out_high_buf_8 dc 0 ac 1
Ilow_buf_8 0 out_low_buf_8 dc 0 ac 1
Ihigh_inv_8 0 out_high_inv_8 dc 0 ac 1
Ilow_inv_8 0 out_low_inv_8 dc 0 ac 1
Ihigh_buf_16 0 out_high_buf_16 dc 0 ac 1
Ilow_buf_16 0 out_low_buf_16 dc 0 ac 1
Ihigh_inv_16 0 out_high_inv_16 dc 0 ac 1
Ilow_inv_16 0 out_low_inv_16 dc 0 ac 1
Ion31 0 on31 dc 0 ac 1
Ion41 0 on41 dc 0 ac 1
Ioff31 0 off31 dc 0 ac 0
Ioff41 0 off41 dc 0 ac 0

.option method=trap noinit
.control
set noaskquit

* Read each admittance at 10 MHz for its conductance and at 2 GHz for its capacitance
* The on lines sit low and the off lines high, so each unit gives both states.
let omega = 2 * pi * 2e9
ac lin 1 10meg 10meg
let r_high_buf_8 = 1 / real(1 / v(out_high_buf_8))
let r_low_buf_8 = 1 / real(1 / v(out_low_buf_8))
echo "line_r_high_buf_8 = $&r_high_buf_8"
echo "line_r_low_buf_8 = $&r_low_buf_8"
let r_high_inv_8 = 1 / real(1 / v(out_high_inv_8))
let r_low_inv_8 = 1 / real(1 / v(out_low_inv_8))
echo "line_r_high_inv_8 = $&r_high_inv_8"
echo "line_r_low_inv_8 = $&r_low_inv_8"
let r_high_buf_16 = 1 / real(1 / v(out_high_buf_16))
let r_low_buf_16 = 1 / real(1 / v(out_low_buf_16))
echo "line_r_high_buf_16 = $&r_high_buf_16"
echo "line_r_low_buf_16 = $&r_low_buf_16"
let r_high_inv_16 = 1 / real(1 / v(out_high_inv_16))
let r_low_inv_16 = 1 / real(1 / v(out_low_inv_16))
echo "line_r_high_inv_16 = $&r_high_inv_16"
echo "line_r_low_inv_16 = $&r_low_inv_16"
ac lin 1 2g 2g
let c_out_high_buf_8 = imag(1 / v(out_high_buf_8)) / omega
let c_out_low_buf_8 = imag(1 / v(out_low_buf_8)) / omega
let c_out_high_inv_8 = imag(1 / v(out_high_inv_8)) / omega
let c_out_low_inv_8 = imag(1 / v(out_low_inv_8)) / omega
let c_out_high_buf_16 = imag(1 / v(out_high_buf_16)) / omega
let c_out_low_buf_16 = imag(1 / v(out_low_buf_16)) / omega
let c_out_high_inv_16 = imag(1 / v(out_high_inv_16)) / omega
let c_out_low_inv_16 = imag(1 / v(out_low_inv_16)) / omega
let c_low31 = imag(1 / v(on31)) / omega
let c_low41 = imag(1 / v(on41)) / omega
echo "line_c_out_high_buf_8 = $&c_out_high_buf_8"
echo "line_c_out_low_buf_8 = $&c_out_low_buf_8"
echo "line_c_out_high_inv_8 = $&c_out_high_inv_8"
echo "line_c_out_low_inv_8 = $&c_out_low_inv_8"
echo "line_c_out_high_buf_16 = $&c_out_high_buf_16"
echo "line_c_out_low_buf_16 = $&c_out_low_buf_16"
echo "line_c_out_high_inv_16 = $&c_out_high_inv_16"
echo "line_c_out_low_inv_16 = $&c_out_low_inv_16"
echo "line_c_low_31 = $&c_low31"
echo "line_c_low_41 = $&c_low41"
alter @ion31[acmag] = 0
alter @ion41[acmag] = 0
alter @ioff31[acmag] = 1
alter @ioff41[acmag] = 1
ac lin 1 2g 2g
let c_high31 = imag(1 / v(off31)) / omega
let c_high41 = imag(1 / v(off41)) / omega
echo "line_c_high_31 = $&c_high31"
echo "line_c_high_41 = $&c_high41"

* Find the switch's threshold, the gate voltage at 100 nA times W/L
dc vgate 0 1.2 2m
let switch_current = -i(vdrain)
let vth = -1
meas dc vth when switch_current=1.69e-6 rise=1
if vth < 0
  echo "error: the switch did not reach its threshold current"
  quit 1
end
echo "line_switch_threshold = $&vth"
set switch_threshold = $&vth
rusage time

* Edges and delays of every driven line
tran 5p $&tstop 0 5p
let clk_half = vdd_level / 2
let t_clk1 = -1
let t_clk2 = -1
meas tran t_clk1 when v(clk_pin)=$&clk_half rise=1
meas tran t_clk2 when v(clk_pin)=$&clk_half rise=2
if t_clk1 < 0 or t_clk2 < 0
  echo "error: the clock did not switch"
  quit 1
end
let t_settled_first = tclk2 - 20p
let t_settled_last = tstop - 20p
foreach line on31 off31 on41 off41
  let level_first = -1
  let level_last = -1
  meas tran level_first find v($line) at=$&t_settled_first
  meas tran level_last find v($line) at=$&t_settled_last
  let swing = level_first - level_last
  let up = swing gt 0
  let low = (level_last * up) + (level_first * (1 - up))
  let span = abs(swing)
  if span < 0.8 * vdd_level
    echo "error: line $line swings $&span V"
    quit 1
  end
  let v10 = low + 0.1 * span
  let v90 = low + 0.9 * span
  let r10 = -1
  let r90 = -1
  let rth = -1
  let f90 = -1
  let f10 = -1
  let fth = -1
  meas tran r10 when v($line)=$&v10 rise=1
  meas tran rth when v($line)=$switch_threshold rise=1
  meas tran r90 when v($line)=$&v90 rise=1
  meas tran f90 when v($line)=$&v90 fall=1
  meas tran fth when v($line)=$switch_threshold fall=1
  meas tran f10 when v($line)=$&v10 fall=1
  if r10 < 0 or rth < 0 or r90 < 0 or f90 < 0 or fth < 0 or f10 < 0
    echo "error: line $line lacks an edge"
    quit 1
  end
  let rise = r90 - r10
  let fall = f10 - f90
  let delay_rise = (rth - t_clk1) * up + (rth - t_clk2) * (1 - up)
  let delay_fall = (fth - t_clk2) * up + (fth - t_clk1) * (1 - up)
  echo "line_rise_$line = $&rise"
  echo "line_fall_$line = $&fall"
  echo "line_delay_rise_$line = $&delay_rise"
  echo "line_delay_fall_$line = $&delay_fall"
  let high = low + span
  echo "line_level_low_$line = $&low"
  echo "line_level_high_$line = $&high"
end
rusage time
quit 0
.endc
.end
