# ==============================================================================
# timing.tcl   Routed logic timed at one Liberty corner
# ==============================================================================
# One corner a session: with slow and fast loaded together, word_clk's latency
# up to its divider mixes the two corners.
foreach name {TIMING_CORNER TIMING_LIBS TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "timing_error $name is not set"
    exit 1
  }
}
set corner $::env(TIMING_CORNER)

# ------------------------------------------------------------------------------
# Design, Liberty and parasitics
# ------------------------------------------------------------------------------
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
report_units
report_clock_properties
report_clock_min_period
check_setup -verbose

puts "\n==== $corner setup ===="
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_checks -path_delay max -group_path_count 5 -format end -digits 2
puts "\n==== $corner hold ===="
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 5 -format end -digits 2
puts "\n==== $corner checks ===="
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Lines for the run script
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set core_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
set cells 0
set taps 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  if { [$master getType] eq "CORE_WELLTAP" } {
    incr taps
  }
}

puts "timing_result corner $corner"
puts "timing_result time_unit_s [sta::unit_scale time]"
puts "timing_result setup_slack [worst_slack -max]"
puts "timing_result hold_slack [worst_slack -min]"
foreach {kind delay} {setup max hold min} {
  set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack] 0]
  if { $path ne "" } {
    set start [get_full_name [get_property $path startpoint]]
    set end [get_full_name [get_property $path endpoint]]
    puts "timing_result ${kind}_path $start $end"
  }
}
puts "timing_result cells $cells"
puts "timing_result taps $taps"
puts "timing_result flops [llength [all_registers -cells]]"
puts "timing_result core_area_um2 $core_um2"
puts "timing_result end"
exit 0
