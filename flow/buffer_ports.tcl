# Port buffers of spilc_top

# Buffer the inputs with the flow's own choice
buffer_ports -inputs

# Keep every line into the analog blocks on its own line cell
# The logic drives each line from a flip-flop through the cell that the loop
# and blocks benches model, so the line's net is kept from buffering. A
# dont_touch cell stops the resizer whenever it buffers the net into it
# (RSZ-3006), so keep_line_cells.tcl restores any resized one after the last
# repair instead.
# Synthesis puts a buffer between a hierarchical net and its port, so each
# such buffer on a line is taken out first and the port's net renamed.
source $::env(SPILC_FLOW)/line_cells.tcl
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" || ![spilc_analog_port [$bterm getName]] } {
    continue
  }
  set net [$bterm getNet]
  set driver [spilc_port_driver $bterm]
  if { $driver != "" && [[$driver getMaster] getName] == "sg13g2_buf_1" && [llength [$net getITerms]] == 1 } {
    set line_net [[$driver findITerm A] getNet]
    $bterm disconnect
    odb::dbInst_destroy $driver
    odb::dbNet_destroy $net
    $bterm connect $line_net
    $line_net rename [$bterm getName]
  }
  spilc_record_line_cell [spilc_port_driver $bterm]
  [$bterm getNet] setDoNotTouch 1
}

# Drive the other outputs through sg13g2_buf_2
buffer_ports -outputs -buffer_cell sg13g2_buf_2
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  [$bterm getNet] setDoNotTouch 1
}
