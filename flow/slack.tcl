foreach name {SLACK_CORNER SLACK_LIBERTY SLACK_RESULTS SLACK_SDC SLACK_OUTPUT SLACK_RULES} {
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

if {![check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -loops -generated_clocks]} {
  error "check_setup found unclocked logic, a missing delay, a loop or a bad generated clock"
}

# Only the synchronisers' first stages may go unconstrained, because their pins have false paths.
set untimed_ports {START RANGE CAL RST_N}
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set listing [sta::redirect_string_end]
set endpoints {}
set stated 0
foreach line [split $listing \n] {
  if {[regexp {^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$} $line -> stated]} continue
  if {[regexp {^\s+(\S+)$} $line -> name]} {
    lappend endpoints $name
    continue
  }
  if {$line ne ""} { error "check_setup printed '$line'" }
}
if {$stated != [llength $endpoints]} {
  error "check_setup listed [llength $endpoints] unconstrained endpoints against its count of $stated"
}
foreach name $endpoints {
  set sources [get_fanin -to [get_pins $name] -startpoints_only -flat]
  if {![llength $sources]} { error "unconstrained endpoint $name has no startpoint" }
  foreach source $sources {
    if {[get_full_name $source] ni $untimed_ports} {
      error "unconstrained endpoint $name is reached from [get_full_name $source]"
    }
  }
}

# worst paths
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path at $corner" }
}
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

# design rules, each of which needs a limit from the Liberty or the SDC to check against
foreach {rule limit} [list slew [sta::max_slew_check_limit] capacitance [sta::max_capacitance_check_limit] \
                          fanout [sta::max_fanout_check_limit]] {
  if {![string is double -strict $limit] || $limit >= 1e30} { error "no max $rule limit at $corner" }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(SLACK_RULES)

set antennas [check_antennas]
if {![string is integer -strict $antennas]} { error "check_antennas gave '$antennas'" }

set out [open $env(SLACK_OUTPUT) w]
puts $out "setup $setup"
puts $out "hold $hold"
puts $out "antennas $antennas"
puts $out "slew_violators [sta::max_slew_violation_count]"
puts $out "capacitance_violators [sta::max_capacitance_violation_count]"
puts $out "fanout_violators [sta::max_fanout_violation_count]"
close $out
