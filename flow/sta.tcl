foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_db $::env(ODB)

set ::clock_tree_built 1
source $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# CELLS AND DIE
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] != "CORE" } {
    continue
  }
  if { [regexp {__(tapvpwrvgnd|decap|fill)} [$master getName]] } {
    continue
  }
  incr cells
}
set die [$block getDieArea]
set unit [[$block getTech] getDbUnitsPerMicron]

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "cell_count = $cells"
puts "die_width_um = [expr {double([$die dx]) / $unit}]"
puts "die_height_um = [expr {double([$die dy]) / $unit}]"
