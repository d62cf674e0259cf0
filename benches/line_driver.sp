* Output cell of the logic into the fine bank's lines
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.include logic_lines.sp

.param tbit=0.1n
.param tback=0.9n
.param tstop=1.7n
.csparam vdd_level={vdd}
.csparam tbit={tbit}
.csparam tback={tback}
.csparam tstop={tstop}

* supplies
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}

* Hold the tank at its centre tap
Vta ta 0 {vdda}
Vtb tb 0 {vdda}

* fine and prop bits, with the edge of a register's output stage
Vbit bit_source 0 PWL(0 {vdd} {tbit} {vdd} {tbit+30p} 0 {tback} 0 {tback+30p} {vdd})
Rbit bit_source bit_n 100
Xregister bit bit_n vdd 0 sg13g2_inv_1 ; drive 1, as in the kit's flip-flops

* Decode and output cells
* The flow must put sg13g2_buf_2 on every output port of the logic. A bank
* switch closes where its rising gate crosses its threshold and opens where its
* falling gate crosses it, and that threshold sits below half of vdd at fast
* and near it at slow, so the time between the two grows with the line's edge.
* buf_2 halves buf_1's edges; buf_4's shorter edges gave the major carry a
* larger kick of the other sign, as the fine bank's failure notes record.
Xand19 n_on19 bit vdd vdd 0 sg13g2_and2_1 ; on line of unit 19, prop gated by coarse bit 4
Xnand19 n_off19 bit vdd vdd 0 sg13g2_nand2_1 ; its complement
Xand25 n_on25 bit vdd vdd 0 sg13g2_and2_1 ; on line of unit 25, fine bit 5 gated by coarse bit 5
Xnand25 n_off25 bit vdd vdd 0 sg13g2_nand2_1 ; its complement
Xbon19 on19 n_on19 vdd 0 sg13g2_buf_2
Xboff19 off19 n_off19 vdd 0 sg13g2_buf_2
Xbon25 on25 n_on25 vdd 0 sg13g2_buf_2
Xboff25 off25 n_off25 vdd 0 sg13g2_buf_2
Xron19 on19 0 logic_route
Xroff19 off19 0 logic_route
Xron25 on25 0 logic_route
Xroff25 off25 0 logic_route

* Bank with units 19 and 25 driven and every other unit dead
* Unit 19 is the smallest prop unit, whose lines toggle every cycle in the
* track gear, and unit 25 is the largest load.
Xfine ta tb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on19 0 0 0 0 0 on25 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd off19 vdd vdd vdd vdd vdd off25 vdd
+ vdd 0 fine_bank

* Output cells alone, held high and held low, for their own admittance
Xhigh out_high vdd vdd 0 sg13g2_buf_2
Xlow out_low 0 vdd 0 sg13g2_buf_2

* test currents of the .ac runs
Ihigh 0 out_high dc 0 ac 1
Ilow 0 out_low dc 0 ac 1
Ion19 0 on19 dc 0 ac 1
Ion25 0 on25 dc 0 ac 1
Ioff19 0 off19 dc 0 ac 0
Ioff25 0 off25 dc 0 ac 0

.option method=trap noinit
.control
set noaskquit

* Read each admittance at 10 MHz for its conductance and at 2 GHz for its capacitance
* The on lines sit low and the off lines high, so each unit gives both states.
let omega = 2 * pi * 2e9
ac lin 1 10meg 10meg
let r_high = 1 / real(1 / v(out_high))
let r_low = 1 / real(1 / v(out_low))
echo "line_r_high = $&r_high"
echo "line_r_low = $&r_low"
ac lin 1 2g 2g
let c_out_high = imag(1 / v(out_high)) / omega
let c_out_low = imag(1 / v(out_low)) / omega
let c_low19 = imag(1 / v(on19)) / omega
let c_low25 = imag(1 / v(on25)) / omega
echo "line_c_out_high = $&c_out_high"
echo "line_c_out_low = $&c_out_low"
echo "line_c_low_19 = $&c_low19"
echo "line_c_low_25 = $&c_low25"
alter @ion19[acmag] = 0
alter @ion25[acmag] = 0
alter @ioff19[acmag] = 1
alter @ioff25[acmag] = 1
ac lin 1 2g 2g
let c_high19 = imag(1 / v(off19)) / omega
let c_high25 = imag(1 / v(off25)) / omega
echo "line_c_high_19 = $&c_high19"
echo "line_c_high_25 = $&c_high25"
rusage time

* Edges of every driven line
tran 5p $&tstop 0 5p
let bit_half = vdd_level / 2
let t_in_rise = -1
let t_in_fall = -1
meas tran t_in_rise when v(bit)=$&bit_half rise=1
meas tran t_in_fall when v(bit)=$&bit_half fall=1
if t_in_rise < 0 or t_in_fall < 0
  echo "error: the bit source did not switch"
  quit 1
end
let t_settled_first = tback - 20p
let t_settled_last = tstop - 20p
foreach line on19 off19 on25 off25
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
  let v50 = low + 0.5 * span
  let v90 = low + 0.9 * span
  let r10 = -1
  let r90 = -1
  let r50 = -1
  let f90 = -1
  let f10 = -1
  let f50 = -1
  meas tran r10 when v($line)=$&v10 rise=1
  meas tran r50 when v($line)=$&v50 rise=1
  meas tran r90 when v($line)=$&v90 rise=1
  meas tran f90 when v($line)=$&v90 fall=1
  meas tran f50 when v($line)=$&v50 fall=1
  meas tran f10 when v($line)=$&v10 fall=1
  if r10 < 0 or r50 < 0 or r90 < 0 or f90 < 0 or f50 < 0 or f10 < 0
    echo "error: line $line lacks an edge"
    quit 1
  end
  let rise = r90 - r10
  let fall = f10 - f90
  let delay_rise = (r50 - t_in_rise) * up + (r50 - t_in_fall) * (1 - up)
  let delay_fall = (f50 - t_in_fall) * up + (f50 - t_in_rise) * (1 - up)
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
