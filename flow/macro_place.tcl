# Places the eight rx_lane blocks: lanes 0 to 3 in the bottom row, mirrored so that their pin
# edge (the block's south edge) faces the channel, and lanes 4 to 7 in the top row. Each origin
# is on the 0.46 um column and 2.72 um row grid of the platform's sites and tracks.
set column_pitch [expr {0.46 * 826}]
set first_column [expr {0.46 * 218}]
set rows [list [expr {2.72 * 15}] [expr {2.72 * 288}]]
set orients {MX R0}

set block [ord::get_db_block]
set units [$block getDefUnits]
set placed 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "rx_lane"} {
    continue
  }
  if {![regexp {rx_lanes\\?\[([0-7])\\?\]} [$inst getName] -> lane]} {
    error "rx_lane instance [$inst getName] names no lane"
  }
  set row [expr {$lane / 4}]
  set x [expr {round(($first_column + ($lane % 4) * $column_pitch) * $units)}]
  set y [expr {round([lindex $rows $row] * $units)}]
  $inst setOrient [lindex $orients $row]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  incr placed
}
if {$placed != 8} {
  error "placed $placed rx_lane blocks, not 8"
}
puts "placed $placed rx_lane blocks"
