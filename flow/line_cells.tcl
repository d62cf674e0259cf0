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

# Tell the ports that drive a bank line, the bias or the divider
proc spilc_analog_port { name } {
  return [regexp {^(coarse|on_units|off_units)\[\d+\]$|^(en|div_rst_n)$} $name]
}
