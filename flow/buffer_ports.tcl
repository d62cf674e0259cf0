# Port buffers of spilc_top

# Buffer the inputs with the flow's own choice
buffer_ports -inputs

# Drive every output through sg13g2_buf_2
# The loop and blocks benches model each line into the analog blocks with its
# line cell, so the net from the buffer to the port is kept from rebuffering. A
# dont_touch buffer stops the resizer whenever it buffers the net into it
# (RSZ-3006), so keep_line_cells.tcl restores any resized one after the last
# repair.
buffer_ports -outputs -buffer_cell sg13g2_buf_2
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  [$bterm getNet] setDoNotTouch 1
}
