* Whole loop on transistors from a settled state
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include spilc_core.sp
.include run.spice
* PWL(ref_wave): the bench writes the reference edges there, with the phase step built in
* tmax, tstop, tsave: largest step, end of the run, start of the saved record
* ta_start: initial differential tank voltage that kicks the oscillator
* div_release, logic_release: ends of the divider's and the logic's resets
* spilc_cosim.vvp: the logic, compiled with this run's presets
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
+ early s3 s2 s1 s0 div clk_out vdd vdda 0 spilc_core
.ic v(xcore.ta)={vdda+ta_start/2} v(xcore.tb)={vdda-ta_start/2}

* Logic input pins
Cearly early 0 3f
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
Ain [ref logic_rst_n early s3 s2 s1 s0] [ref_d rst_d early_d s3_d s2_d s1_d s0_d] to_logic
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

* Bridges out of the logic, into the coarse bits and the fine bank's unit lines
Aout [c5_d c4_d c3_d c2_d c1_d c0_d
+ on26_d on25_d on24_d on23_d on22_d on21_d on20_d on19_d on18_d on17_d on16_d on15_d
+ on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d
+ on1_d on0_d
+ off26_d off25_d off24_d off23_d off22_d off21_d off20_d off19_d off18_d off17_d
+ off16_d off15_d off14_d off13_d off12_d off11_d off10_d off9_d off8_d off7_d off6_d
+ off5_d off4_d off3_d off2_d off1_d off0_d]
+ [c5 c4 c3 c2 c1 c0
+ on26 on25 on24 on23 on22 on21 on20 on19 on18 on17 on16 on15 on14 on13 on12 on11 on10
+ on9 on8 on7 on6 on5 on4 on3 on2 on1 on0
+ off26 off25 off24 off23 off22 off21 off20 off19 off18 off17 off16 off15 off14 off13
+ off12 off11 off10 off9 off8 off7 off6 off5 off4 off3 off2 off1 off0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=40p t_fall=40p

.control
save v(ref) v(div) v(early) v(clk_out) v(xcore.ta) v(xcore.tb) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
tran $&tmax $&tstop $&tsave $&tmax
rusage time
eprvcd ref_d early_d f5_d f4_d f3_d f2_d f1_d f0_d prop_d locked_d track_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d > logic.vcd
let osc = v(xcore.ta) - v(xcore.tb)
wrdata loop.txt osc v(ref) v(div) v(early) v(clk_out) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
echo loop_done = 1
.endc

.end
