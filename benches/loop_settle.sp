* Loop settling with a behavioural oscillator and dividers
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
* f_fit, code_fit: fitted oscillator frequency at fine code code_fit (Hz), at the transistor run's step
* slope: fitted frequency change a fine code (Hz, negative)
* prop_codes: weight of the prop unit in fine codes
* phase_start: oscillator phase at time 0, in oscillator cycles
* delay_in, delay_out: delay from a change of the logic's output (a fine or prop bit
*   at the logic's digital port) until the capacitance switched in (bit rising) or out
*   (bit falling) acts, as the loop bench measures them in its own deck
* ref_delay: time of the first reference rising edge
* ref_timing: the bench writes the reference's high time and period there
* tmax, tstop, tsave: largest step, end of the run, start of the saved record
* spilc_cosim.vvp: the logic, compiled with this run's presets
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam tsave={tsave}

.option method=trap

* supplies
Vvdd vdd 0 {vdd}

* Reference through its source impedance
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 30p 30p ref_timing)
Rref ref_source ref 100

* Behavioural oscillator
* The phase integrator is exact for any step, because its input is constant
* between code changes; the dividers' edges set the step.
Bfreq 0 phase I={f_fit + slope*(v(fine_code) + prop_codes*v(prop)/vdd - code_fit)}
Cphase phase 0 1
.ic v(phase)={phase_start}
Bfine fine_code 0 V=(32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0))/{vdd}

* Behavioural dividers
* Johnson bit k is high in the quarter-turns k+1 to k+4 of the divided phase.
* The sharpness gives a 47 ps edge at 4 GHz.
.param sharpness=60
Bs3 s3_ideal 0 V={vdd/2*(1+tanh(sharpness*sin(2*pi*(v(phase)/32-0.5))))}
* Filter s3 for the logic
* The 10 ps pole gives the edge a charge that the step control sees. A bare B
* source edge falls between time points, and the edge then moves by 1 to 5 ps
* when a code change shifts the steps.
Rs3 s3_ideal s3 1k
Cs3 s3 0 10f
Bs2 s2 0 V={vdd/2*(1+tanh(sharpness*sin(2*pi*(v(phase)/32-0.375))))}
Bs1 s1 0 V={vdd/2*(1+tanh(sharpness*sin(2*pi*(v(phase)/32-0.25))))}
Bs0 s0 0 V={vdd/2*(1+tanh(sharpness*sin(2*pi*(v(phase)/32-0.125))))}

* Drive the detector from div8's own last flip-flop, driver and net
* The detector's threshold moves with the shape of the edge into div8_drive, so a
* behavioural edge there settled the loop up to 0.8 ps away from the transistor
* loop's balance. One div8_flop, toggled by a clock that rises every 16 oscillator
* cycles, rises with the divided phase as div8's last flip-flop does. Its rst_n is
* the logic's reset pulse, which ends before the first clock edge.
Bclk clk_ideal 0 V={vdd/2*(1+tanh(sharpness*sin(2*pi*v(phase)/16)))}
Rclk clk_ideal clk 1k ; stands in for tspc_div2's edge
Cclk clk 0 6f ; div8's clock spine
XPc clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of div8's clock inverter
XNc clkb clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of div8's clock inverter
Xlast qn clk clkb rst_n q3 qn sl3 vdd 0 div8_flop
XPs s3_line sl3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; copy of div8's s3 line driver, as its load
XNs s3_line sl3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; copy of div8's s3 line driver, as its load
Cq3 q3 0 0.5f
Cqn qn 0 1.5f
Xdivdrive q3 div vdd 0 div8_drive

* Reference path to the detector and the logic
Xref ref ref_det ref_clk vdd 0 ref_buf
Cref_clk ref_clk 0 20f

* Transistor detector
Xbbpd ref_det div early vdd 0 bbpd
Cearly early 0 3f

* Logic reset pulse before the first reference edge
* Only a falling edge of rst_n loads the presets into the co-simulated logic.
Vrst rst_source 0 PWL(0 {vdd} 0.2n {vdd} 0.23n 0 0.5n 0 0.53n {vdd})
Rrst rst_source rst_n 100

* Bridges into the logic
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set.
Ain [ref_clk rst_n early s3 s2 s1 s0] [ref_d rst_d early_d s3_d s2_d s1_d s0_d] to_logic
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

* Delays of a code change
* Each fine bit and prop reaches the oscillator delay_in after it rises (a unit
* switched in) and delay_out after it falls (a unit switched out), so a change from A
* to B runs at the common bits or at the bits of either between the two delays. The
* delays count from the logic's output change, so nothing is taken off them; the
* bridge's 30 ps ramp below adds 15 ps to each, as it did before. XSPICE holds a
* d_buffer delay at 1 ps or more (a smaller one is raised to 1 ps with a warning), so
* zero delays run as 1 ps.
Adelay_f5 f5_d f5_late code_delay
Adelay_f4 f4_d f4_late code_delay
Adelay_f3 f3_d f3_late code_delay
Adelay_f2 f2_d f2_late code_delay
Adelay_f1 f1_d f1_late code_delay
Adelay_f0 f0_d f0_late code_delay
Adelay_prop prop_d prop_late code_delay
.model code_delay d_buffer rise_delay={max(delay_in, 1p)} fall_delay={max(delay_out, 1p)} input_load=1f

* Bridges out of the logic
Aout [f5_late f4_late f3_late f2_late f1_late f0_late prop_late] [f5 f4 f3 f2 f1 f0 prop] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p

.control
save v(ref_det) v(div)
tran $&tmax $&tstop $&tsave $&tmax
rusage time
eprvcd ref_d early_d f5_d f4_d f3_d f2_d f1_d f0_d prop_d locked_d track_d i13_d i12_d i11_d i10_d i9_d i8_d i7_d i6_d i5_d i4_d i3_d i2_d i1_d i0_d > logic.vcd
wrdata settle.txt v(ref_det) v(div)
echo settle_done = 1
.endc

.end
