* Whole loop on transistors from a settled state
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include spilc_core.sp
.include run.spice
.include logic_lines.sp
* PWL(ref_wave): the bench writes the reference edges there, with the phase step built in
* tmax, tstop, tsave: largest step, end of the run, start of the saved record
* ta_start: initial differential tank voltage that kicks the oscillator
* div_release, logic_release: ends of the divider's and the logic's resets
* spilc_cosim.vvp: the logic, compiled with this run's presets
* line_r_high, line_r_low, line_c_out, line_rise, line_fall: the logic's output cell at this corner
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam tsave={tsave}

.option method=trap

* supplies
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}

* Reference through its source impedance
Vref ref_source 0 PWL(ref_wave)
Rref ref_source ref 100

* Bias enabled from the start, divider reset released after the kick
Ven en_source 0 {vdd}
Ren en_source en 1k
Vdivrst divrst_source 0 PWL(0 0 {div_release} 0 {div_release+30p} {vdd})
Rdivrst divrst_source rst_n 1k

* Analog core
Xcore ref rst_n en c5 c4 c3 c2 c1 c0
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ on19 on20 on21 on22 on23 on24 on25 on26
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13 off14 off15
+ off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26
+ early ref_clk s3 s2 s1 s0 div clk_out vdd vdda 0 spilc_core
.ic v(xcore.ta)={vdda+ta_start/2} v(xcore.tb)={vdda-ta_start/2}

* Logic input pins
Cearly early 0 3f
Cref_clk ref_clk 0 20f
Cs3 s3 0 2f
Cs2 s2 0 2f
Cs1 s1 0 2f
Cs0 s0 0 2f

* Logic reset held until logic_release
* Only a falling edge of rst_n loads the presets into the co-simulated logic. The
* reset holds the codes at their presets through the reference's priming cycle.
Vrst rst_source 0 PWL(0 {vdd} 0.2n {vdd} 0.23n 0 {logic_release} 0 {logic_release+30p} {vdd})
Rrst rst_source logic_rst_n 100

* Bridges into the logic
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set.
Ain [ref_clk logic_rst_n early s3 s2 s1 s0] [ref_d rst_d early_d s3_d s2_d s1_d s0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Loop logic
Alogic [ref_d rst_d early_d s3_d s2_d s1_d s0_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f5_d f4_d f3_d f2_d f1_d f0_d prop_d locked_d track_d
+  i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d
+ on26_d on25_d on24_d on23_d on22_d on21_d on20_d on19_d on18_d on17_d on16_d on15_d
+ on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d
+ on1_d on0_d
+ off26_d off25_d off24_d off23_d off22_d off21_d off20_d off19_d off18_d off17_d
+ off16_d off15_d off14_d off13_d off12_d off11_d off10_d off9_d off8_d off7_d off6_d
+ off5_d off4_d off3_d off2_d off1_d off0_d] spilc
.model spilc d_cosim simulation="ivlng" sim_args=["spilc_cosim.vvp"] delay=10p

* Bridges out of the logic, into the output cells' ramps
Aout [c5_d c4_d c3_d c2_d c1_d c0_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d
+ on19_d on18_d on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d
+ on6_d on5_d on4_d on3_d on2_d on1_d on0_d off26_d off25_d off24_d off23_d off22_d
+ off21_d off20_d off19_d off18_d off17_d off16_d off15_d off14_d off13_d off12_d off11_d
+ off10_d off9_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d]
+ [c5_ramp c4_ramp c3_ramp c2_ramp c1_ramp c0_ramp on26_ramp on25_ramp on24_ramp
+ on23_ramp on22_ramp on21_ramp on20_ramp on19_ramp on18_ramp on17_ramp on16_ramp
+ on15_ramp on14_ramp on13_ramp on12_ramp on11_ramp on10_ramp on9_ramp on8_ramp on7_ramp
+ on6_ramp on5_ramp on4_ramp on3_ramp on2_ramp on1_ramp on0_ramp off26_ramp off25_ramp
+ off24_ramp off23_ramp off22_ramp off21_ramp off20_ramp off19_ramp off18_ramp off17_ramp
+ off16_ramp off15_ramp off14_ramp off13_ramp off12_ramp off11_ramp off10_ramp off9_ramp
+ off8_ramp off7_ramp off6_ramp off5_ramp off4_ramp off3_ramp off2_ramp off1_ramp
+ off0_ramp] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={line_rise} t_fall={line_fall}

* Output cells of the logic on the coarse code and the fine bank's unit lines
* Each is a ramp through the cell's own output resistance, with its output
* capacitance and route, fitted to sg13g2_buf_2 at this corner. A plain
* resistor stands for the cell's channels, because a kit resistor would add
* its own body capacitance and temperature law to a device that has neither.
Xdrive_c5 c5_ramp c5 vdd 0 logic_line
Xdrive_c4 c4_ramp c4 vdd 0 logic_line
Xdrive_c3 c3_ramp c3 vdd 0 logic_line
Xdrive_c2 c2_ramp c2 vdd 0 logic_line
Xdrive_c1 c1_ramp c1 vdd 0 logic_line
Xdrive_c0 c0_ramp c0 vdd 0 logic_line
Xdrive_on26 on26_ramp on26 vdd 0 logic_line
Xdrive_on25 on25_ramp on25 vdd 0 logic_line
Xdrive_on24 on24_ramp on24 vdd 0 logic_line
Xdrive_on23 on23_ramp on23 vdd 0 logic_line
Xdrive_on22 on22_ramp on22 vdd 0 logic_line
Xdrive_on21 on21_ramp on21 vdd 0 logic_line
Xdrive_on20 on20_ramp on20 vdd 0 logic_line
Xdrive_on19 on19_ramp on19 vdd 0 logic_line
Xdrive_on18 on18_ramp on18 vdd 0 logic_line
Xdrive_on17 on17_ramp on17 vdd 0 logic_line
Xdrive_on16 on16_ramp on16 vdd 0 logic_line
Xdrive_on15 on15_ramp on15 vdd 0 logic_line
Xdrive_on14 on14_ramp on14 vdd 0 logic_line
Xdrive_on13 on13_ramp on13 vdd 0 logic_line
Xdrive_on12 on12_ramp on12 vdd 0 logic_line
Xdrive_on11 on11_ramp on11 vdd 0 logic_line
Xdrive_on10 on10_ramp on10 vdd 0 logic_line
Xdrive_on9 on9_ramp on9 vdd 0 logic_line
Xdrive_on8 on8_ramp on8 vdd 0 logic_line
Xdrive_on7 on7_ramp on7 vdd 0 logic_line
Xdrive_on6 on6_ramp on6 vdd 0 logic_line
Xdrive_on5 on5_ramp on5 vdd 0 logic_line
Xdrive_on4 on4_ramp on4 vdd 0 logic_line
Xdrive_on3 on3_ramp on3 vdd 0 logic_line
Xdrive_on2 on2_ramp on2 vdd 0 logic_line
Xdrive_on1 on1_ramp on1 vdd 0 logic_line
Xdrive_on0 on0_ramp on0 vdd 0 logic_line
Xdrive_off26 off26_ramp off26 vdd 0 logic_line
Xdrive_off25 off25_ramp off25 vdd 0 logic_line
Xdrive_off24 off24_ramp off24 vdd 0 logic_line
Xdrive_off23 off23_ramp off23 vdd 0 logic_line
Xdrive_off22 off22_ramp off22 vdd 0 logic_line
Xdrive_off21 off21_ramp off21 vdd 0 logic_line
Xdrive_off20 off20_ramp off20 vdd 0 logic_line
Xdrive_off19 off19_ramp off19 vdd 0 logic_line
Xdrive_off18 off18_ramp off18 vdd 0 logic_line
Xdrive_off17 off17_ramp off17 vdd 0 logic_line
Xdrive_off16 off16_ramp off16 vdd 0 logic_line
Xdrive_off15 off15_ramp off15 vdd 0 logic_line
Xdrive_off14 off14_ramp off14 vdd 0 logic_line
Xdrive_off13 off13_ramp off13 vdd 0 logic_line
Xdrive_off12 off12_ramp off12 vdd 0 logic_line
Xdrive_off11 off11_ramp off11 vdd 0 logic_line
Xdrive_off10 off10_ramp off10 vdd 0 logic_line
Xdrive_off9 off9_ramp off9 vdd 0 logic_line
Xdrive_off8 off8_ramp off8 vdd 0 logic_line
Xdrive_off7 off7_ramp off7 vdd 0 logic_line
Xdrive_off6 off6_ramp off6 vdd 0 logic_line
Xdrive_off5 off5_ramp off5 vdd 0 logic_line
Xdrive_off4 off4_ramp off4 vdd 0 logic_line
Xdrive_off3 off3_ramp off3 vdd 0 logic_line
Xdrive_off2 off2_ramp off2 vdd 0 logic_line
Xdrive_off1 off1_ramp off1 vdd 0 logic_line
Xdrive_off0 off0_ramp off0 vdd 0 logic_line

.control
save v(xcore.ref_det) v(div) v(early) v(clk_out) v(xcore.ta) v(xcore.tb) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
tran $&tmax $&tstop $&tsave $&tmax
rusage time
eprvcd ref_d early_d f5_d f4_d f3_d f2_d f1_d f0_d prop_d locked_d track_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d > logic.vcd
let osc = v(xcore.ta) - v(xcore.tb)
wrdata loop.txt osc v(xcore.ref_det) v(div) v(early) v(clk_out) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
echo loop_done = 1
.endc

.end
