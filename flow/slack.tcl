foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_RESULTS SLACK_SDC SLACK_OUTPUT} {
  if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
}
set corner $env(SLACK_CORNER)
set results $env(SLACK_RESULTS)

foreach file [list $env(SLACK_LIBERTY) $env(SLACK_SDC) $results/6_final.odb $results/6_final.spef] {
  if {![file readable $file]} { error "$file is missing" }
}

read_liberty $env(SLACK_LIBERTY)
read_db $results/6_final.odb
read_sdc $env(SLACK_SDC)
set_propagated_clock [all_clocks]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# routed parasitics
read_spef $results/6_final.spef

# Unconnected outputs (spare adder sums, dummy clock loads) carry no parasitics,
# so only a driver with a load counts as a gap in the annotation.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated {}
foreach line [split $annotation \n] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [[get_pins $name] net]
  if {$net eq "NULL"} continue
  if {[llength [get_pins -of_objects $net]] + [llength [get_ports -of_objects $net]] > 1} {
    lappend unannotated $name
  }
}
if {[llength $unannotated]} { error "loaded nets without parasitics: $unannotated" }

if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked logic" }

# worst paths
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path at $corner" }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antennas [check_antennas]
if {![string is integer -strict $antennas]} { error "check_antennas gave '$antennas'" }

set out [open $env(SLACK_OUTPUT) w]
puts $out "setup $setup"
puts $out "hold $hold"
puts $out "antennas $antennas"
close $out
