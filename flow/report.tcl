# Run as the stock flow's run target, which sets RESULTS_DIR and the Liberty lists
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# CORNERS
# typical only for power; slack is read at the flow's slow and fast corners
define_corners slow fast typical
foreach corner {slow fast} {
  set key "[string toupper $corner]_LIB_FILES"
  foreach lib $::env($key) {
    read_liberty -corner $corner $lib
  }
}
foreach lib $::env(LIB_FILES) {
  read_liberty -corner typical $lib
}

# ROUTED DESIGN
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated

# CONSTRAINTS
check_setup -verbose > $reports/7_check_setup.rpt
set stream [open $reports/7_check_setup.rpt]
set warnings [llength [lsearch -all -inline -not [split [read $stream] "\n"] ""]]
close $stream
puts "constraint_warnings = $warnings"

# SLACK
foreach corner {slow fast} {
  foreach {kind delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $kind path at the $corner corner"
    }
    puts [format "%s_slack_%s_ns = %.4f" $kind $corner [expr { [$path slack] * 1e9 }]]
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $reports/7_${kind}_${corner}.rpt
  }
}

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/7_electrical.rpt
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

# ANTENNAS
puts "antenna_nets = [check_antennas -report_file $reports/7_antenna.rpt]"

# POWER AT THE TYPICAL CORNER
# The converter runs frame after frame: en and rst_n stay high, and each
# decision of the latch flips cmp half the time. Registers and gates take
# the activity that OpenSTA propagates from these and from the clock.
set_power_activity -input_ports {en rst_n} -activity 0 -duty 1
set_power_activity -input_ports cmp -activity 0.5 -duty 0.5
report_power -scene typical > $reports/7_power.rpt
set power [sta::design_power [sta::find_scene typical]]
puts [format "power_uw = %.3f" [expr { [lindex $power 3] * 1e6 }]]

# AREA
set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]
set die_area [expr { double([$die dx]) * [$die dy] / $micron / $micron }]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
puts [format "area_um2 = %.1f" $core_area]
puts [format "die_area_um2 = %.1f" $die_area]
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "die_width_um = %.2f" [expr { double([$die dx]) / $micron }]]
puts [format "die_height_um = %.2f" [expr { double([$die dy]) / $micron }]]
