set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# one extraction from the flow's rules serves both corners
read_spef $results/6_final.spef

# check_setup returns 1 when it finds no unconstrained endpoint, loop or unclocked register
if { ![check_setup -verbose] } {
  error "check_setup found gaps in the constraints"
}

set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] ne "CORE" } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
puts [format "flow cells %d" $cells]
puts [format "flow area_um2 %.1f" $area]

foreach corner {slow fast} {
  foreach {name min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no $name path at $corner"
    }
    puts [format "flow %s_%s %.4f" $name $corner $slack]
  }
}
