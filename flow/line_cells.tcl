# Output cells of the lines into the analog blocks

# Return the instance that drives an output port
proc spilc_port_driver { bterm } {
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      return [$iterm getInst]
    }
  }
  return ""
}

# Return the instance that drives a cell's input
proc spilc_input_driver { inst } {
  foreach iterm [$inst getITerms] {
    if { [$iterm isInputSignal] && [$iterm getNet] != "NULL" } {
      foreach other [[$iterm getNet] getITerms] {
        if { [$other isOutputSignal] } {
          return [$other getInst]
        }
      }
    }
  }
  return ""
}

# Tell the ports that drive a bank line, the bias or the divider
proc spilc_analog_port { name } {
  return [regexp {^(coarse|on_units|off_units)\[\d+\]$|^(en|div_rst_n)$} $name]
}

# Name the line ports in the bank's order
proc spilc_line_ports {} {
  set names {en div_rst_n}
  for {set bit 5} {$bit >= 0} {incr bit -1} {
    lappend names "coarse\[$bit\]"
  }
  for {set unit 0} {$unit < 43} {incr unit} {
    lappend names "on_units\[$unit\]" "off_units\[$unit\]"
  }
  return $names
}

# Record the line cell that the logic puts on a line, and read it back
# The logic sizes each line's cell by its load, and the repairs may resize it,
# so the cell from synthesis is kept on the instance as a property.
proc spilc_record_line_cell { inst } {
  odb::dbStringProperty_create $inst spilc_line_cell [[$inst getMaster] getName]
}

proc spilc_line_cell { inst } {
  set property [odb::dbStringProperty_find $inst spilc_line_cell]
  if { $property == "NULL" || $property == "" } {
    return none
  }
  return [$property getValue]
}
