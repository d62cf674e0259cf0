* Output cells of the logic on the bank and code lines
* line_r_high, line_r_low: output resistance of the cell holding its line high and low
* line_c_out: output capacitance of the cell
* line_rise, line_fall: the dac_bridge's ramps, the cell's edge before its output resistance
* The output cell bench measures all five at the run's own corner.

* route from the line cell to the bank's edge
* c_wire: the line's routed wire inside the logic, from the flow's table of loads
.subckt logic_route line vss c_wire=0
Xw line vss cparasitic c={20e-15+c_wire} ; 120 um of Metal2 and Metal3 from the logic's edge at the flow's 0.17 fF/um, and the wire inside the logic
.ends logic_route

* One line driven from a dac_bridge output at drive
* Move the resistance with the ramp from the pull-down's to the pull-up's,
* because the pull-up's is nearly twice the pull-down's and a held line meets
* the tank's kickback through the one that holds it.
* r_high, r_low, c_out: the line's own cell where it is not the deck's line cell
.subckt logic_line drive line vdd vss c_wire=0 r_high={line_r_high} r_low={line_r_low} c_out={line_c_out}
Vsense drive out 0
Rout out line r={r_low+(r_high-r_low)*v(drive,vss)/vdd} ; the cell's channels, measured
Cout line vss {c_out} ; the cell's drains, measured
Xroute line vss logic_route c_wire={c_wire}

* Draw the current that the cell sources into its line from vdd, so that the
* run's supply current holds it. vdd is an ideal source in the benches, so
* this moves no node.
Bsupply vdd vss I={max(i(Vsense), 0)}
.ends logic_line
