oscillator transient through fine code changes, lines driven as from the logic
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include logic_lines.sp

* coarse: coarse code, 0 to 63
* tstep: largest time step, a 50th of a cycle
* tstop: end of the run
* line_r_high, line_r_low, line_c_out: the logic's output cell at this corner
* The run's parameters also hold the 27 pairs of unit line ramps Von0 to Von26
* and Voff0 to Voff26, whose PWL ramps from one code to the next as the
* loop's dac_bridge does, with the output cell's own rise and fall ramps.
.param coarse=32 tstep=5p tstop=50n
.include run.spice

.include osc_codes.sp

* unit lines through the logic's output cell, as in the loop deck
Xdrive_on0 on0drive on0 vdd 0 logic_line
Xdrive_off0 off0drive off0 vdd 0 logic_line
Xdrive_on1 on1drive on1 vdd 0 logic_line
Xdrive_off1 off1drive off1 vdd 0 logic_line
Xdrive_on2 on2drive on2 vdd 0 logic_line
Xdrive_off2 off2drive off2 vdd 0 logic_line
Xdrive_on3 on3drive on3 vdd 0 logic_line
Xdrive_off3 off3drive off3 vdd 0 logic_line
Xdrive_on4 on4drive on4 vdd 0 logic_line
Xdrive_off4 off4drive off4 vdd 0 logic_line
Xdrive_on5 on5drive on5 vdd 0 logic_line
Xdrive_off5 off5drive off5 vdd 0 logic_line
Xdrive_on6 on6drive on6 vdd 0 logic_line
Xdrive_off6 off6drive off6 vdd 0 logic_line
Xdrive_on7 on7drive on7 vdd 0 logic_line
Xdrive_off7 off7drive off7 vdd 0 logic_line
Xdrive_on8 on8drive on8 vdd 0 logic_line
Xdrive_off8 off8drive off8 vdd 0 logic_line
Xdrive_on9 on9drive on9 vdd 0 logic_line
Xdrive_off9 off9drive off9 vdd 0 logic_line
Xdrive_on10 on10drive on10 vdd 0 logic_line
Xdrive_off10 off10drive off10 vdd 0 logic_line
Xdrive_on11 on11drive on11 vdd 0 logic_line
Xdrive_off11 off11drive off11 vdd 0 logic_line
Xdrive_on12 on12drive on12 vdd 0 logic_line
Xdrive_off12 off12drive off12 vdd 0 logic_line
Xdrive_on13 on13drive on13 vdd 0 logic_line
Xdrive_off13 off13drive off13 vdd 0 logic_line
Xdrive_on14 on14drive on14 vdd 0 logic_line
Xdrive_off14 off14drive off14 vdd 0 logic_line
Xdrive_on15 on15drive on15 vdd 0 logic_line
Xdrive_off15 off15drive off15 vdd 0 logic_line
Xdrive_on16 on16drive on16 vdd 0 logic_line
Xdrive_off16 off16drive off16 vdd 0 logic_line
Xdrive_on17 on17drive on17 vdd 0 logic_line
Xdrive_off17 off17drive off17 vdd 0 logic_line
Xdrive_on18 on18drive on18 vdd 0 logic_line
Xdrive_off18 off18drive off18 vdd 0 logic_line
Xdrive_on19 on19drive on19 vdd 0 logic_line
Xdrive_off19 off19drive off19 vdd 0 logic_line
Xdrive_on20 on20drive on20 vdd 0 logic_line
Xdrive_off20 off20drive off20 vdd 0 logic_line
Xdrive_on21 on21drive on21 vdd 0 logic_line
Xdrive_off21 off21drive off21 vdd 0 logic_line
Xdrive_on22 on22drive on22 vdd 0 logic_line
Xdrive_off22 off22drive off22 vdd 0 logic_line
Xdrive_on23 on23drive on23 vdd 0 logic_line
Xdrive_off23 off23drive off23 vdd 0 logic_line
Xdrive_on24 on24drive on24 vdd 0 logic_line
Xdrive_off24 off24drive off24 vdd 0 logic_line
Xdrive_on25 on25drive on25 vdd 0 logic_line
Xdrive_off25 off25drive off25 vdd 0 logic_line
Xdrive_on26 on26drive on26 vdd 0 logic_line
Xdrive_off26 off26drive off26 vdd 0 logic_line

.include osc_tank.sp

.option method=trap warn=1
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vdiff = v(ta)-v(tb)
wrdata osc.txt vdiff
.endc
.end
