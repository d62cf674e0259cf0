oscillator transient through fine code changes, lines driven as from the logic
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include logic_lines.sp

* coarse: coarse code, 0 to 63
* tstep: largest time step, a 50th of a cycle
* tstop: end of the run
* line_r_high, line_r_low, line_c_out: the logic's output cell at this corner
* The run's parameters also hold the 43 pairs of unit line ramps Bon0 to Bon42
* and Boff0 to Boff42, behavioural sources whose PWL in time ramps from one
* code to the next as the loop's dac_bridge does, with each line's own cell's
* rise and fall ramps, and each line's output cell, as in the loop deck.
.param coarse=32 tstep=5p tstop=50n
.include run.spice

.include osc_codes.sp

.include osc_tank.sp

.option method=trap warn=1
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vdiff = v(ta)-v(tb)
wrdata osc.txt vdiff
.endc
.end
