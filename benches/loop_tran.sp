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
* line_r_high_C, line_r_low_C, line_c_out_C, line_rise_C, line_fall_C: the logic's line cell C (buf_8,
*   inv_8, buf_16 or inv_16) at this corner; line_r_high, line_r_low and line_c_out are buf_8's
* line_delay_rise_C, line_delay_fall_C: the rest of the registered lines' delay after the bridges, by
*   line cell
* wire_LINE: each line's routed wire in the logic, from the flow's table of loads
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
Xcore ref rst_n en c5 c4 c3 c2 c1 c0 early ref_clk s3 s2 s1 s0 div clk_out ta tb vdd vdda 0
+ spilc_core
Xfine ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19
+ on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37
+ on38 on39 on40 on41 on42 off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11
+ off12 off13 off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26
+ off27 off28 off29 off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41
+ off42 vdd 0 fine_bank
.ic v(ta)={vdda+ta_start/2} v(tb)={vdda-ta_start/2}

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
+ on42_d on41_d on40_d on39_d on38_d on37_d on36_d on35_d on34_d on33_d on32_d on31_d
+ on30_d on29_d on28_d on27_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d on19_d
+ on18_d on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d
+ on5_d on4_d on3_d on2_d on1_d on0_d
+ off42_d off41_d off40_d off39_d off38_d off37_d off36_d off35_d off34_d off33_d off32_d
+ off31_d off30_d off29_d off28_d off27_d off26_d off25_d off24_d off23_d off22_d off21_d
+ off20_d off19_d off18_d off17_d off16_d off15_d off14_d off13_d off12_d off11_d off10_d
+ off9_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d] spilc
.model spilc d_cosim simulation="ivlng" sim_args=["spilc_cosim.vvp"] delay=10p

* Delays of the registered lines
* The co-simulated logic changes a line one bridge and one d_cosim delay after
* the clock's crossing of half of vdd. Each line waits here for the rest of
* the delay that the line bench measures from that crossing to the switch
* threshold through the flip-flop, its line cell and its routed line, less
* the ramp's own time to the threshold below.
Adelay_c5 c5_d c5_late line_delay_inv_8
Adelay_c4 c4_d c4_late line_delay_buf_8
Adelay_c3 c3_d c3_late line_delay_buf_8
Adelay_c2 c2_d c2_late line_delay_buf_8
Adelay_c1 c1_d c1_late line_delay_buf_8
Adelay_c0 c0_d c0_late line_delay_buf_8
Adelay_on42 on42_d on42_late line_delay_buf_8
Adelay_on41 on41_d on41_late line_delay_buf_16
Adelay_on40 on40_d on40_late line_delay_buf_16
Adelay_on39 on39_d on39_late line_delay_buf_16
Adelay_on38 on38_d on38_late line_delay_buf_16
Adelay_on37 on37_d on37_late line_delay_buf_16
Adelay_on36 on36_d on36_late line_delay_buf_8
Adelay_on35 on35_d on35_late line_delay_inv_8
Adelay_on34 on34_d on34_late line_delay_inv_16
Adelay_on33 on33_d on33_late line_delay_buf_16
Adelay_on32 on32_d on32_late line_delay_buf_16
Adelay_on31 on31_d on31_late line_delay_buf_8
Adelay_on30 on30_d on30_late line_delay_buf_16
Adelay_on29 on29_d on29_late line_delay_buf_16
Adelay_on28 on28_d on28_late line_delay_buf_16
Adelay_on27 on27_d on27_late line_delay_buf_16
Adelay_on26 on26_d on26_late line_delay_buf_16
Adelay_on25 on25_d on25_late line_delay_buf_8
Adelay_on24 on24_d on24_late line_delay_buf_8
Adelay_on23 on23_d on23_late line_delay_buf_16
Adelay_on22 on22_d on22_late line_delay_buf_16
Adelay_on21 on21_d on21_late line_delay_buf_16
Adelay_on20 on20_d on20_late line_delay_buf_16
Adelay_on19 on19_d on19_late line_delay_buf_16
Adelay_on18 on18_d on18_late line_delay_buf_16
Adelay_on17 on17_d on17_late line_delay_buf_16
Adelay_on16 on16_d on16_late line_delay_buf_16
Adelay_on15 on15_d on15_late line_delay_buf_16
Adelay_on14 on14_d on14_late line_delay_buf_8
Adelay_on13 on13_d on13_late line_delay_buf_16
Adelay_on12 on12_d on12_late line_delay_buf_16
Adelay_on11 on11_d on11_late line_delay_buf_16
Adelay_on10 on10_d on10_late line_delay_buf_8
Adelay_on9 on9_d on9_late line_delay_buf_16
Adelay_on8 on8_d on8_late line_delay_buf_16
Adelay_on7 on7_d on7_late line_delay_buf_16
Adelay_on6 on6_d on6_late line_delay_buf_16
Adelay_on5 on5_d on5_late line_delay_buf_16
Adelay_on4 on4_d on4_late line_delay_buf_16
Adelay_on3 on3_d on3_late line_delay_inv_8
Adelay_on2 on2_d on2_late line_delay_inv_16
Adelay_on1 on1_d on1_late line_delay_buf_16
Adelay_on0 on0_d on0_late line_delay_buf_16
Adelay_off42 off42_d off42_late line_delay_inv_8
Adelay_off41 off41_d off41_late line_delay_inv_16
Adelay_off40 off40_d off40_late line_delay_inv_16
Adelay_off39 off39_d off39_late line_delay_inv_16
Adelay_off38 off38_d off38_late line_delay_inv_16
Adelay_off37 off37_d off37_late line_delay_inv_16
Adelay_off36 off36_d off36_late line_delay_inv_8
Adelay_off35 off35_d off35_late line_delay_buf_8
Adelay_off34 off34_d off34_late line_delay_buf_16
Adelay_off33 off33_d off33_late line_delay_inv_16
Adelay_off32 off32_d off32_late line_delay_inv_16
Adelay_off31 off31_d off31_late line_delay_inv_8
Adelay_off30 off30_d off30_late line_delay_inv_16
Adelay_off29 off29_d off29_late line_delay_inv_16
Adelay_off28 off28_d off28_late line_delay_inv_16
Adelay_off27 off27_d off27_late line_delay_inv_16
Adelay_off26 off26_d off26_late line_delay_inv_16
Adelay_off25 off25_d off25_late line_delay_inv_8
Adelay_off24 off24_d off24_late line_delay_inv_8
Adelay_off23 off23_d off23_late line_delay_inv_16
Adelay_off22 off22_d off22_late line_delay_inv_16
Adelay_off21 off21_d off21_late line_delay_inv_16
Adelay_off20 off20_d off20_late line_delay_inv_16
Adelay_off19 off19_d off19_late line_delay_inv_16
Adelay_off18 off18_d off18_late line_delay_inv_16
Adelay_off17 off17_d off17_late line_delay_inv_16
Adelay_off16 off16_d off16_late line_delay_inv_16
Adelay_off15 off15_d off15_late line_delay_inv_16
Adelay_off14 off14_d off14_late line_delay_inv_8
Adelay_off13 off13_d off13_late line_delay_inv_16
Adelay_off12 off12_d off12_late line_delay_inv_16
Adelay_off11 off11_d off11_late line_delay_inv_16
Adelay_off10 off10_d off10_late line_delay_inv_8
Adelay_off9 off9_d off9_late line_delay_inv_16
Adelay_off8 off8_d off8_late line_delay_inv_16
Adelay_off7 off7_d off7_late line_delay_inv_16
Adelay_off6 off6_d off6_late line_delay_inv_16
Adelay_off5 off5_d off5_late line_delay_inv_16
Adelay_off4 off4_d off4_late line_delay_inv_16
Adelay_off3 off3_d off3_late line_delay_buf_8
Adelay_off2 off2_d off2_late line_delay_buf_16
Adelay_off1 off1_d off1_late line_delay_inv_16
Adelay_off0 off0_d off0_late line_delay_inv_16
.model line_delay_buf_8 d_buffer rise_delay={line_delay_rise_buf_8} fall_delay={line_delay_fall_buf_8} input_load=1f
.model line_delay_inv_8 d_buffer rise_delay={line_delay_rise_inv_8} fall_delay={line_delay_fall_inv_8} input_load=1f
.model line_delay_buf_16 d_buffer rise_delay={line_delay_rise_buf_16} fall_delay={line_delay_fall_buf_16} input_load=1f
.model line_delay_inv_16 d_buffer rise_delay={line_delay_rise_inv_16} fall_delay={line_delay_fall_inv_16} input_load=1f

* Bridges out of the line delays, into the output cells' ramps, one for each
* line cell of the logic, whose ramps differ: a line that resets low leaves
* sg13g2_buf_8 or buf_16, a line that resets high leaves sg13g2_inv_8 or
* inv_16 (HEAVY in the logic's bank lines for 16, 8 for the coarse lines).
* The reset levels are those of the flow, which builds the logic with its
* default presets: fine 12 in coarse 32 resets on2, on3, on34, on35 and c5
* high, and every other off line.
Aout_buf_8 [ c4_late c3_late c2_late c1_late c0_late on42_late on36_late on31_late on25_late
+ on24_late on14_late on10_late off35_late off3_late ]
+ [ c4_ramp c3_ramp c2_ramp c1_ramp c0_ramp on42_ramp on36_ramp on31_ramp on25_ramp on24_ramp
+ on14_ramp on10_ramp off35_ramp off3_ramp ] to_analog_buf_8
.model to_analog_buf_8 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={line_rise_buf_8} t_fall={line_fall_buf_8}
Aout_inv_8 [ c5_late on35_late on3_late off42_late off36_late off31_late off25_late off24_late
+ off14_late off10_late ]
+ [ c5_ramp on35_ramp on3_ramp off42_ramp off36_ramp off31_ramp off25_ramp off24_ramp off14_ramp
+ off10_ramp ] to_analog_inv_8
.model to_analog_inv_8 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={line_rise_inv_8} t_fall={line_fall_inv_8}
Aout_buf_16 [ on41_late on40_late on39_late on38_late on37_late on33_late on32_late on30_late
+ on29_late on28_late on27_late on26_late on23_late on22_late on21_late on20_late on19_late
+ on18_late on17_late on16_late on15_late on13_late on12_late on11_late on9_late on8_late on7_late
+ on6_late on5_late on4_late on1_late on0_late off34_late off2_late ]
+ [ on41_ramp on40_ramp on39_ramp on38_ramp on37_ramp on33_ramp on32_ramp on30_ramp on29_ramp
+ on28_ramp on27_ramp on26_ramp on23_ramp on22_ramp on21_ramp on20_ramp on19_ramp on18_ramp
+ on17_ramp on16_ramp on15_ramp on13_ramp on12_ramp on11_ramp on9_ramp on8_ramp on7_ramp on6_ramp
+ on5_ramp on4_ramp on1_ramp on0_ramp off34_ramp off2_ramp ] to_analog_buf_16
.model to_analog_buf_16 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={line_rise_buf_16} t_fall={line_fall_buf_16}
Aout_inv_16 [ on34_late on2_late off41_late off40_late off39_late off38_late off37_late off33_late
+ off32_late off30_late off29_late off28_late off27_late off26_late off23_late off22_late off21_late
+ off20_late off19_late off18_late off17_late off16_late off15_late off13_late off12_late off11_late
+ off9_late off8_late off7_late off6_late off5_late off4_late off1_late off0_late ]
+ [ on34_ramp on2_ramp off41_ramp off40_ramp off39_ramp off38_ramp off37_ramp off33_ramp off32_ramp
+ off30_ramp off29_ramp off28_ramp off27_ramp off26_ramp off23_ramp off22_ramp off21_ramp off20_ramp
+ off19_ramp off18_ramp off17_ramp off16_ramp off15_ramp off13_ramp off12_ramp off11_ramp off9_ramp
+ off8_ramp off7_ramp off6_ramp off5_ramp off4_ramp off1_ramp off0_ramp ] to_analog_inv_16
.model to_analog_inv_16 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={line_rise_inv_16} t_fall={line_fall_inv_16}

* Output cells of the logic on the coarse code and the fine bank's unit lines
* Each is a ramp through the cell's own output resistance, with its output
* capacitance and route, fitted to the line's own cell at this corner. A plain
* resistor stands for the cell's channels, because a kit resistor would add
* its own body capacitance and temperature law to a device that has neither.
Xdrive_c5 c5_ramp c5 vdd 0 logic_line c_wire={wire_c5} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_c4 c4_ramp c4 vdd 0 logic_line c_wire={wire_c4} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_c3 c3_ramp c3 vdd 0 logic_line c_wire={wire_c3} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_c2 c2_ramp c2 vdd 0 logic_line c_wire={wire_c2} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_c1 c1_ramp c1 vdd 0 logic_line c_wire={wire_c1} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_c0 c0_ramp c0 vdd 0 logic_line c_wire={wire_c0} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on42 on42_ramp on42 vdd 0 logic_line c_wire={wire_on42} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on41 on41_ramp on41 vdd 0 logic_line c_wire={wire_on41} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on40 on40_ramp on40 vdd 0 logic_line c_wire={wire_on40} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on39 on39_ramp on39 vdd 0 logic_line c_wire={wire_on39} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on38 on38_ramp on38 vdd 0 logic_line c_wire={wire_on38} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on37 on37_ramp on37 vdd 0 logic_line c_wire={wire_on37} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on36 on36_ramp on36 vdd 0 logic_line c_wire={wire_on36} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on35 on35_ramp on35 vdd 0 logic_line c_wire={wire_on35} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_on34 on34_ramp on34 vdd 0 logic_line c_wire={wire_on34} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_on33 on33_ramp on33 vdd 0 logic_line c_wire={wire_on33} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on32 on32_ramp on32 vdd 0 logic_line c_wire={wire_on32} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on31 on31_ramp on31 vdd 0 logic_line c_wire={wire_on31} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on30 on30_ramp on30 vdd 0 logic_line c_wire={wire_on30} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on29 on29_ramp on29 vdd 0 logic_line c_wire={wire_on29} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on28 on28_ramp on28 vdd 0 logic_line c_wire={wire_on28} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on27 on27_ramp on27 vdd 0 logic_line c_wire={wire_on27} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on26 on26_ramp on26 vdd 0 logic_line c_wire={wire_on26} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on25 on25_ramp on25 vdd 0 logic_line c_wire={wire_on25} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on24 on24_ramp on24 vdd 0 logic_line c_wire={wire_on24} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on23 on23_ramp on23 vdd 0 logic_line c_wire={wire_on23} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on22 on22_ramp on22 vdd 0 logic_line c_wire={wire_on22} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on21 on21_ramp on21 vdd 0 logic_line c_wire={wire_on21} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on20 on20_ramp on20 vdd 0 logic_line c_wire={wire_on20} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on19 on19_ramp on19 vdd 0 logic_line c_wire={wire_on19} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on18 on18_ramp on18 vdd 0 logic_line c_wire={wire_on18} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on17 on17_ramp on17 vdd 0 logic_line c_wire={wire_on17} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on16 on16_ramp on16 vdd 0 logic_line c_wire={wire_on16} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on15 on15_ramp on15 vdd 0 logic_line c_wire={wire_on15} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on14 on14_ramp on14 vdd 0 logic_line c_wire={wire_on14} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on13 on13_ramp on13 vdd 0 logic_line c_wire={wire_on13} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on12 on12_ramp on12 vdd 0 logic_line c_wire={wire_on12} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on11 on11_ramp on11 vdd 0 logic_line c_wire={wire_on11} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on10 on10_ramp on10 vdd 0 logic_line c_wire={wire_on10} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_on9 on9_ramp on9 vdd 0 logic_line c_wire={wire_on9} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on8 on8_ramp on8 vdd 0 logic_line c_wire={wire_on8} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on7 on7_ramp on7 vdd 0 logic_line c_wire={wire_on7} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on6 on6_ramp on6 vdd 0 logic_line c_wire={wire_on6} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on5 on5_ramp on5 vdd 0 logic_line c_wire={wire_on5} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on4 on4_ramp on4 vdd 0 logic_line c_wire={wire_on4} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on3 on3_ramp on3 vdd 0 logic_line c_wire={wire_on3} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_on2 on2_ramp on2 vdd 0 logic_line c_wire={wire_on2} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_on1 on1_ramp on1 vdd 0 logic_line c_wire={wire_on1} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_on0 on0_ramp on0 vdd 0 logic_line c_wire={wire_on0} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_off42 off42_ramp off42 vdd 0 logic_line c_wire={wire_off42} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off41 off41_ramp off41 vdd 0 logic_line c_wire={wire_off41} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off40 off40_ramp off40 vdd 0 logic_line c_wire={wire_off40} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off39 off39_ramp off39 vdd 0 logic_line c_wire={wire_off39} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off38 off38_ramp off38 vdd 0 logic_line c_wire={wire_off38} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off37 off37_ramp off37 vdd 0 logic_line c_wire={wire_off37} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off36 off36_ramp off36 vdd 0 logic_line c_wire={wire_off36} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off35 off35_ramp off35 vdd 0 logic_line c_wire={wire_off35} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_off34 off34_ramp off34 vdd 0 logic_line c_wire={wire_off34} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_off33 off33_ramp off33 vdd 0 logic_line c_wire={wire_off33} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off32 off32_ramp off32 vdd 0 logic_line c_wire={wire_off32} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off31 off31_ramp off31 vdd 0 logic_line c_wire={wire_off31} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off30 off30_ramp off30 vdd 0 logic_line c_wire={wire_off30} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off29 off29_ramp off29 vdd 0 logic_line c_wire={wire_off29} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off28 off28_ramp off28 vdd 0 logic_line c_wire={wire_off28} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off27 off27_ramp off27 vdd 0 logic_line c_wire={wire_off27} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off26 off26_ramp off26 vdd 0 logic_line c_wire={wire_off26} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off25 off25_ramp off25 vdd 0 logic_line c_wire={wire_off25} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off24 off24_ramp off24 vdd 0 logic_line c_wire={wire_off24} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off23 off23_ramp off23 vdd 0 logic_line c_wire={wire_off23} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off22 off22_ramp off22 vdd 0 logic_line c_wire={wire_off22} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off21 off21_ramp off21 vdd 0 logic_line c_wire={wire_off21} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off20 off20_ramp off20 vdd 0 logic_line c_wire={wire_off20} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off19 off19_ramp off19 vdd 0 logic_line c_wire={wire_off19} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off18 off18_ramp off18 vdd 0 logic_line c_wire={wire_off18} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off17 off17_ramp off17 vdd 0 logic_line c_wire={wire_off17} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off16 off16_ramp off16 vdd 0 logic_line c_wire={wire_off16} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off15 off15_ramp off15 vdd 0 logic_line c_wire={wire_off15} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off14 off14_ramp off14 vdd 0 logic_line c_wire={wire_off14} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off13 off13_ramp off13 vdd 0 logic_line c_wire={wire_off13} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off12 off12_ramp off12 vdd 0 logic_line c_wire={wire_off12} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off11 off11_ramp off11 vdd 0 logic_line c_wire={wire_off11} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off10 off10_ramp off10 vdd 0 logic_line c_wire={wire_off10} r_high={line_r_high_inv_8} r_low={line_r_low_inv_8} c_out={line_c_out_inv_8}
Xdrive_off9 off9_ramp off9 vdd 0 logic_line c_wire={wire_off9} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off8 off8_ramp off8 vdd 0 logic_line c_wire={wire_off8} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off7 off7_ramp off7 vdd 0 logic_line c_wire={wire_off7} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off6 off6_ramp off6 vdd 0 logic_line c_wire={wire_off6} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off5 off5_ramp off5 vdd 0 logic_line c_wire={wire_off5} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off4 off4_ramp off4 vdd 0 logic_line c_wire={wire_off4} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off3 off3_ramp off3 vdd 0 logic_line c_wire={wire_off3} r_high={line_r_high_buf_8} r_low={line_r_low_buf_8} c_out={line_c_out_buf_8}
Xdrive_off2 off2_ramp off2 vdd 0 logic_line c_wire={wire_off2} r_high={line_r_high_buf_16} r_low={line_r_low_buf_16} c_out={line_c_out_buf_16}
Xdrive_off1 off1_ramp off1 vdd 0 logic_line c_wire={wire_off1} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}
Xdrive_off0 off0_ramp off0 vdd 0 logic_line c_wire={wire_off0} r_high={line_r_high_inv_16} r_low={line_r_low_inv_16} c_out={line_c_out_inv_16}

.control
save v(xcore.ref_det) v(div) v(early) v(clk_out) v(ta) v(tb) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
tran $&tmax $&tstop $&tsave $&tmax
rusage time
eprvcd ref_d early_d f5_d f4_d f3_d f2_d f1_d f0_d prop_d locked_d track_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d > logic.vcd
let osc = v(ta) - v(tb)
wrdata loop.txt osc v(xcore.ref_det) v(div) v(early) v(clk_out) v(s3) v(s2) v(s1) v(s0) i(vvdd) i(vvdda)
echo loop_done = 1
.endc

.end
