# -----------------------------------------------------------------------------
# corner_report.tcl -- worst paths of each corner, final report
# -----------------------------------------------------------------------------
# Sourced by the flow after its final report, on the routed design with its
# extracted parasitics. The flow's own report gives only the worst path over
# both corners together.

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -group_path_count 5 -digits 3 \
            -format full_clock_expanded >> $corner_report
    }
}
