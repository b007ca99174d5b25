# Timing of the routed block at one corner, with that corner's library alone

read_liberty $::env(BLQ_LIB)
read_db $::env(BLQ_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(BLQ_SDC)

# The SPEF goes last, because a load set after it is timed wrongly until it is read again.
read_spef $::env(BLQ_RESULTS)/6_final.spef

# Unconstrained endpoints, unclocked registers and loops, which run.py refuses
check_setup -verbose > $::env(BLQ_CHECK)

set report [open $::env(BLQ_REPORT) w]
puts $report "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# fmax of each clock
foreach clock {PCLK REF_CLK FB RCK} {
  set period [sta::find_clk_min_period [sta::find_clock $clock] 1]
  if {$period <= 0} {
    error "no register path on $clock"
  }
  puts $report "fmax_[string tolower $clock]_mhz = [format %.1f [expr {1e-6 / $period}]]"
}

# Area and cells without fillers
set area 0.0
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  incr cells
}
puts $report "area_um2 = [format %.1f $area]"
puts $report "cell_count = $cells"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
