# ============================================================================
# corner_sta.tcl   routed gwalt_ctrl timed at one corner
# ============================================================================

# Every input comes from the environment, and a missing one stops the run.
foreach name {STA_ODB STA_LIBERTY STA_RCX_RULES STA_SDC STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ERROR: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

set sta_recovery_removal_checks_enabled 1
read_sdc $::env(STA_SDC)
if {[llength [all_clocks]] == 0} {
    puts "ERROR: $::env(STA_SDC) creates no clock"
    exit 1
}
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} \
    -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} \
    -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# OpenSTA gives 1e30 when no path is timed.
foreach {kind limit} {setup -max hold -min} {
    set slack [sta::worst_slack $limit]
    if {$slack > 1e20} {
        puts "ERROR: no $kind path is timed"
        exit 1
    }
    puts [format "corner_%s_slack_ns %.4f" $kind $slack]
}
