* Loop logic in a d_cosim instance

* Compile the logic into the run folder as spilc_cosim.vvp, one -P for each
* preset that differs from its default (PRESET_INTEGRAL counts 1/256 code):
*   iverilog -g2012 -s spilc_cosim -o RUN/spilc_cosim.vvp
*     [-P spilc_cosim.PRESET_TRACK=1 -P spilc_cosim.PRESET_INTEGRAL=8320 ...]
*     rtl/early_capture.sv rtl/bb_filter.sv rtl/lock_detect.sv rtl/band_search.sv
*     rtl/spilc_seq.sv rtl/spilc_regs.sv rtl/fine_decode.sv rtl/line_flop.sv
*     rtl/line_select.sv rtl/bank_lines.sv rtl/spilc_top.sv rtl/spilc_cosim.sv
*   cd RUN && SPICE_USERINIT_DIR=$PWD ngspice -b cosim_demo.sp

.include header.spice
.include run.spice
* cycles: reference cycles simulated
* flip_cycle: reference cycle whose decision turns early from 1 to 0
* tmax: largest time step
.csparam cycles={cycles}
.csparam tmax={tmax}
.csparam flip_cycle={flip_cycle}
.csparam half_vdd={vdd/2}

.option method=trap

.param period=8n
.param first_edge=2n
.param decision_delay=300p

* Reference through its source impedance
Vref ref_source 0 PULSE(0 {vdd} {first_edge} 30p 30p {period/2-30p} {period})
Rref ref_source ref 100
Cref ref 0 20f

* Reset pulse before the first reference edge
* Only a falling edge of rst_n loads the presets: the logic starts with every
* input at 0, so rst_n held low from time 0 resets nothing until a clock edge.
Vrst rst_source 0 PWL(0 {vdd} 0.2n {vdd} 0.23n 0 0.5n 0 0.53n {vdd})
Rrst rst_source rst_n 100
Crst rst_n 0 10f

* Decision as the detector gives it, 300 ps after the rising edge
.param flip_time={first_edge+flip_cycle*period+decision_delay}
.csparam flip_time={flip_time}
Vearly early_source 0 PWL(0 {vdd} {flip_time} {vdd} {flip_time+30p} 0)
Rearly early_source early 100
Cearly early 0 10f

* Divider state held at count 2
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 {vdd}
Vs0 s0 0 {vdd}

* Bridges into the logic
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set.
Ain [ref rst_n early s3 s2 s1 s0] [ref_d rst_d early_d s3_d s2_d s1_d s0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Loop logic
* The first pin of each list is the top bit of the wrapper's vector.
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

* Bridges out of the logic
Aout [f5_d f4_d f3_d f2_d f1_d f0_d prop_d track_d] [f5 f4 f3 f2 f1 f0 prop track] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p
Cf5 f5 0 5f
Cf4 f4 0 5f
Cf3 f3 0 5f
Cf2 f2 0 5f
Cf1 f1 0 5f
Cf0 f0 0 5f
Cprop prop 0 5f

* Observe the fine code as a number
Bfine fine_code 0 V=(32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0))/{vdd}

.control
let stop_time = 2n + cycles * 8n
tran 0.5n $&stop_time 0 $&tmax
rusage time

* Time the response to the flip of early
* Acquire answers on fine, track on prop, because its fine code dithers.
let flip_rise = flip_cycle + 1
let t_decision = -1
let t_capture = -1
let t_act = -1
let t_response = -1
meas tran t_decision when v(ref)=$&half_vdd rise=$&flip_rise
meas tran t_capture when v(ref)=$&half_vdd fall=1 td=$&flip_time
meas tran t_act when v(ref)=$&half_vdd rise=1 td=$&t_capture
meas tran track_level find v(track) at=$&t_capture
meas tran fine_before find v(fine_code) at=$&t_capture
let threshold = fine_before - 0.5
if track_level > half_vdd
  meas tran t_response when v(prop)=$&half_vdd fall=1 td=$&flip_time
else
  meas tran t_response when v(fine_code)=$&threshold fall=1 td=$&flip_time
end

* Report the response
let response_cycles = (t_response - t_decision) / 8n
let response_after_capture = t_response - t_capture
let response_after_edge = t_response - t_act

* Sample the codes 0.5 ns before each rising edge
linearize v(fine_code) v(prop)
let fine_samples = vector(cycles)
let k = 0
while k < cycles
  let index = 19 + 16 * k
  let fine_value = v(fine_code)[index]
  let prop_value = v(prop)[index] / (2 * half_vdd)
  let fine_samples[k] = fine_value
  echo cycle $&k fine $&fine_value prop $&prop_value
  let k = k + 1
end

* Report the figures
let early_high_rise = fine_samples[flip_cycle] - fine_samples[1]
let early_low_fall = fine_samples[cycles - 1] - fine_samples[flip_cycle + 1]
echo early_high_rise = $&early_high_rise
echo early_low_fall = $&early_low_fall
echo response_cycles = $&tran1.response_cycles
echo response_after_capture = $&tran1.response_after_capture
echo response_after_edge = $&tran1.response_after_edge
.endc

.end
