# ----------------------------------------------------------------------
# slack.tcl    worst slack of the routed encoder at one corner
# ----------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design encoder
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# recovery and removal of the synchronized resets count as setup and hold
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A slack this large means that no path was timed.
foreach {name path} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$path]
    if {abs($slack) > 100} {
        error "no $path path was timed"
    }
    puts "$name = [format %.4f $slack]"
}
