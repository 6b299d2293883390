# PARASITICS
# The kit's extraction rules are nominal only. Wire capacitance is scaled 12% up at the
# slow corner and 12% down at the fast one, the spread of the kit's Magic rule sets.
set scale [dict get {slow 1.12 fast 0.88} $::env(TIMING_CORNER)]
set spef [file rootname $::env(TIMING_OUT)].spef
set extracted [open $::env(TIMING_SPEF)]
set text [read $extracted]
close $extracted
if {[string first "*C_UNIT 1 PF" $text] < 0} {
  error "$::env(TIMING_SPEF) has no *C_UNIT 1 PF line"
}
set scaled [open $spef w]
puts -nonewline $scaled [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $text]
close $scaled

# SESSION
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $spef

set ::clock_tree_built 1
source $::env(LP60_SDC_FILE)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
set figures [open $::env(TIMING_OUT) w]
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no path is timed for $name"
  }
  puts $figures "$name [format %.4f $slack]"
}
puts $figures "antenna_violations [check_antennas]"
close $figures
