# Layout checks of the routed logic

source [file join [file dirname [info script]] line_cells.tcl]

set results $::env(SPILC_RESULTS)
read_db $results/6_final.odb
set block [ord::get_db_block]

# Count the instances other than fill and taps
set cells 0
foreach inst [$block getInsts] {
  if { ![string match "*fill*" [[$inst getMaster] getName]] } {
    incr cells
  }
}
puts "spilc: cells $cells"

# Check the antenna rules
check_antennas -verbose

# Find signal nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] != "SIGNAL" } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    puts "spilc: unrouted net [$net getName]"
    incr unrouted
  }
}
puts "spilc: unrouted_nets $unrouted"

# Check that every line into the analog blocks leaves a flip-flop through its line cell
set lines 0
set unbuffered 0
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" || ![spilc_analog_port [$bterm getName]] } {
    continue
  }
  incr lines
  set net [$bterm getNet]
  set inst [spilc_port_driver $bterm]
  set cell [expr {$inst == "" ? "none" : [[$inst getMaster] getName]}]
  set flop [expr {$inst == "" ? "" : [spilc_input_driver $inst]}]
  set flop_cell [expr {$flop == "" ? "none" : [[$flop getMaster] getName]}]
  set flop_loads 0
  if { $flop != "" } {
    foreach iterm [$flop getITerms] {
      if { [$iterm isOutputSignal] && [$iterm getNet] != "NULL" } {
        incr flop_loads [expr {[llength [[$iterm getNet] getITerms]] - 1}]
      }
    }
  }
  if { [llength [$net getITerms]] != 1 || $inst == "" || $cell != [spilc_line_cell $inst]
       || ![string match "*df*" $flop_cell] || $flop_loads != 1 } {
    puts "spilc: line [$bterm getName] is driven by $cell with [llength [$net getITerms]] pins on its net,\
          from $flop_cell with $flop_loads loads"
    incr unbuffered
  }
}
puts "spilc: lines $lines"
puts "spilc: unbuffered_lines $unbuffered"
