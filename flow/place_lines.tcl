# Line flip-flops and line cells by their pins

source $::env(SPILC_FLOW)/line_cells.tcl

# Take out the buffers that synthesis put between the line flip-flops and
# their ports, as the placer would right after
remove_buffers

set block [ord::get_db_block]
set die_top [[$block getDieArea] yMax]

# Collect the rows from the top edge down
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -decreasing -index 0 $rows]

# Pair each line port with its line cell and flip-flop
set lines {}
foreach bterm [$block getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" || ![spilc_analog_port [$bterm getName]] } {
    continue
  }
  set box [[lindex [$bterm getBPins] 0] getBBox]
  if { [$box yMax] < $die_top } {
    error "spilc: line [$bterm getName] is not on the top edge"
  }
  set cell [spilc_port_driver $bterm]
  set flop [spilc_input_driver $cell]
  if { $cell == "" || $flop == "" || ![string match "*df*" [[$flop getMaster] getName]] } {
    error "spilc: line [$bterm getName] does not leave a flip-flop through one cell"
  }
  lappend lines [list [expr {([$box xMin] + [$box xMax]) / 2}] $cell $flop]
}
set lines [lsort -integer -index 0 $lines]

# Place an instance in a row at the first free site from a wanted x
proc spilc_place { inst row_entry wanted free } {
  set row [lindex $row_entry 1]
  set site [[$row getSite] getWidth]
  set left [lindex [$row getOrigin] 0]
  set right [expr {$left + [$row getSiteCount] * $site}]
  set width [[$inst getMaster] getWidth]
  set x [expr {max($wanted - $width / 2, $free, $left)}]
  set x [expr {$left + (($x - $left + $site - 1) / $site) * $site}]
  if { $x + $width > $right } {
    set x [expr {$right - $width}]
  }
  return $x
}

# Place each line cell in the top row and its flip-flop in the rows below
# The cells keep their pins' order, and each takes the free site nearest
# its pin; both are fixed so that the placer puts the rest around them.
set cell_free 0
set flop_rows [lrange $rows 1 10]
set flop_free [lrepeat [llength $flop_rows] 0]
foreach line $lines {
  lassign $line pin_x cell flop
  set top [lindex $rows 0]
  set x [spilc_place $cell $top $pin_x $cell_free]
  $cell setOrient [[lindex $top 1] getOrient]
  $cell setLocation $x [lindex $top 0]
  $cell setPlacementStatus FIRM
  set cell_free [expr {$x + [[$cell getMaster] getWidth]}]

  set best ""
  for {set r 0} {$r < [llength $flop_rows]} {incr r} {
    set x [spilc_place $flop [lindex $flop_rows $r] $pin_x [lindex $flop_free $r]]
    set cost [expr {abs($x + [[$flop getMaster] getWidth] / 2 - $pin_x)}]
    if { $x >= [lindex $flop_free $r] && ($best == "" || $cost < [lindex $best 0]) } {
      set best [list $cost $r $x]
    }
  }
  if { $best == "" } {
    error "spilc: no free site for the flip-flop of a line at x $pin_x"
  }
  lassign $best cost r x
  set row_entry [lindex $flop_rows $r]
  $flop setOrient [[lindex $row_entry 1] getOrient]
  $flop setLocation $x [lindex $row_entry 0]
  $flop setPlacementStatus FIRM
  lset flop_free $r [expr {$x + [[$flop getMaster] getWidth]}]
}
puts "spilc: [llength $lines] line flip-flops and line cells placed by their pins"
