# Timing of the routed logic at one corner

source [file join [file dirname [info script]] line_cells.tcl]

set results $::env(SPILC_RESULTS)

# Load the routed design with one corner's Liberty
read_liberty $::env(SPILC_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SPILC_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check the constraints
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# Report when the lines into the analog blocks change
set lines [get_ports {coarse[*] on_units[*] off_units[*]}]
puts "spilc: line arrivals, latest"
report_checks -path_delay max -to $lines -group_path_count 100 -endpoint_path_count 1 -format end -digits 3
puts "spilc: line arrivals, earliest"
report_checks -path_delay min -to $lines -group_path_count 100 -endpoint_path_count 1 -format end -digits 3

# Report each line's rise and fall at its port
# The arrival is at half of vdd and the slew from 20 to 80 %, both of the
# latest path of each edge.
foreach name [spilc_line_ports] {
  set port [get_ports $name]
  foreach edge {rise fall} {
    sta::redirect_string_begin
    report_checks -path_delay max -${edge}_to $port -format full -fields {slew} -digits 4
    set text [sta::redirect_string_end]
    set read 0
    foreach row [split $text "\n"] {
      if { [regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+[\^v]\s+(\S+) \(out\)$} $row -> slew delay arrival pin]
           && $pin == $name } {
        puts "spilc: line $name $edge arrival $arrival slew $slew"
        set read 1
      }
    }
    if { !$read } {
      puts "spilc: line $name $edge unread"
    }
  }
}
