# Pins of the lines into the analog blocks

source $::env(SPILC_FLOW)/line_cells.tcl

# Put every line on the top edge
# The analog blocks sit above the logic, so each line leaves by the edge that
# faces them, and its flip-flop and line cell are placed by its pin.
set_io_pin_constraint -region top:* -pin_names [spilc_line_ports]
