# Restore the line cells after the last repair

source $::env(SPILC_FLOW)/line_cells.tcl

# Put back the cell that the loop and blocks benches model
# The repairs may resize a port buffer to meet their margins. Every line into
# the analog blocks must leave through its own line cell, so each resized one
# is put back before detailed routing, and its routes are renewed.
global_route -start_incremental
set restored 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" || ![spilc_analog_port [$bterm getName]] } {
    continue
  }
  set inst [spilc_port_driver $bterm]
  set cell [expr {$inst == "" ? "none" : [spilc_line_cell $inst]}]
  if { $inst != "" && $cell != "none" && [[$inst getMaster] getName] != $cell } {
    puts "spilc: [$bterm getName] put back from [[$inst getMaster] getName] to $cell"
    replace_cell [$inst getName] $cell
    incr restored
  }
}
puts "spilc: $restored line cells put back"
detailed_placement
global_route -end_incremental
write_guides $::env(RESULTS_DIR)/route.guide
