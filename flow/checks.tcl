# ----------------------------------------------------------------------
# checks.tcl    placement and antenna checks of the routed encoder
# ----------------------------------------------------------------------

read_db $::env(FLOW_RESULTS)/6_final.odb

# check_placement stops with an error at the first failed check, so a
# failure counts as one violation at least.
set report $::env(FLOW_RESULTS)/final_placement_check.rpt
if {[catch {check_placement -verbose -report_file_name $report} message]} {
    puts $message
    set lines 0
    if {[file exists $report]} {
        set handle [open $report]
        set lines [llength [split [string trim [read $handle]] "\n"]]
        close $handle
    }
    puts "placement_violations = [expr {max($lines, 1)}]"
} else {
    puts "placement_violations = 0"
}

puts "antenna_violations = [check_antennas -verbose]"
