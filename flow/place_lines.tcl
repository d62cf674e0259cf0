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

# Place instances along one row in their order, each as near its wanted x as the others allow
# A forward pass keeps each clear of the one before it, and a backward pass
# pulls them in from the row's end. Every instance is fixed.
proc spilc_place_row { row_entry entries gap } {
  lassign $row_entry y row
  set site [[$row getSite] getWidth]
  set left [lindex [$row getOrigin] 0]
  set right [expr {$left + [$row getSiteCount] * $site}]
  set xs {}
  set free $left
  foreach entry $entries {
    lassign $entry wanted inst
    set width [[$inst getMaster] getWidth]
    set x [expr {max($wanted - $width / 2, $free)}]
    set x [expr {$left + (($x - $left + $site - 1) / $site) * $site}]
    lappend xs $x
    set free [expr {$x + $width + $gap}]
  }
  set limit $right
  for {set k [expr {[llength $entries] - 1}]} {$k >= 0} {incr k -1} {
    set inst [lindex $entries $k 1]
    set width [[$inst getMaster] getWidth]
    set x [expr {min([lindex $xs $k], $limit - $width)}]
    set x [expr {$left + (($x - $left) / $site) * $site}]
    if { $x < $left } {
      error "spilc: the line instances do not fit in their row"
    }
    lset xs $k $x
    set limit [expr {$x - $gap}]
  }
  foreach entry $entries x $xs {
    set inst [lindex $entry 1]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
  }
}

# Place the line cells in the top four rows and the flip-flops in every other row below
# The cells take turns over four rows (sg13g2_buf_16 and inv_16 on most lines,
# 9 to 12 um wide, fill about 1,000 um with their gaps, against a row of 410
# um) and the flip-flops over seven, in their pins' order, each as near its
# pin as the others allow. Every other row below the cells is left to the
# placer, and a gap of two sites follows each instance, because rows packed
# with fixed cells leave Metal2 too few tracks to reach their pins.
set gap [expr {2 * [[[lindex $rows 0 1] getSite] getWidth]}]
set cell_rows 4
set cell_entries [lrepeat $cell_rows {}]
set flop_entries [lrepeat 7 {}]
set index 0
foreach line $lines {
  lassign $line pin_x cell flop
  set r [expr {$index % $cell_rows}]
  lset cell_entries $r [concat [lindex $cell_entries $r] [list [list $pin_x $cell]]]
  set r [expr {$index % 7}]
  lset flop_entries $r [concat [lindex $flop_entries $r] [list [list $pin_x $flop]]]
  incr index
}
for {set r 0} {$r < $cell_rows} {incr r} {
  spilc_place_row [lindex $rows $r] [lindex $cell_entries $r] $gap
}
for {set r 0} {$r < 7} {incr r} {
  spilc_place_row [lindex $rows [expr {$cell_rows + 1 + 2 * $r}]] [lindex $flop_entries $r] $gap
}
puts "spilc: [llength $lines] line flip-flops and line cells placed by their pins"
