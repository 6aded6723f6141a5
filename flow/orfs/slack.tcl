read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# every driver must carry extracted parasitics
with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "nets without parasitics from $::env(FINAL_SPEF)"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set antennas [check_antennas]

# an unconstrained design reads as a huge slack, never as a pass
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no constrained path, slack $slack"
    }
}
if {![string is integer -strict $antennas]} {
    error "check_antennas gave $antennas"
}

set out [open $::env(RESULT_FILE) w]
puts $out "setup $setup"
puts $out "hold $hold"
puts $out "antennas $antennas"
close $out
