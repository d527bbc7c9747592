# Routed controller timing at one corner

foreach name {NOARC_RESULTS NOARC_LIB NOARC_RC_RULES NOARC_SDC_FILE NOARC_SPEF} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}

# Load the routed layout
read_liberty $::env(NOARC_LIB)
read_db $::env(NOARC_RESULTS)/6_final.odb

# Extract with the corner's own RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NOARC_RC_RULES)
write_spef $::env(NOARC_SPEF)

# Read the SDC against the built tree, then the SPEF again
# OpenSTA times a port load set after extraction wrongly until the SPEF is
# read once more, and the SDC sets the port loads.
set ::clock_tree_built 1
source $::env(NOARC_SDC_FILE)
read_spef $::env(NOARC_SPEF)

# Check that every path is constrained
sta::redirect_string_begin
check_setup -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
    puts "error: the constraints leave paths untimed"
    exit 1
}
if {[llength [all_clocks]] != 1 || [llength [all_registers]] == 0} {
    puts "error: expected one clock and some registers"
    exit 1
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
puts "period_ns = [format %.4f [sta::time_sta_ui [[lindex [all_clocks] 0] period]]]"
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e3} {
        puts "error: $name is unbounded"
        exit 1
    }
    puts "$name = [format %.4f $slack]"
}
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
