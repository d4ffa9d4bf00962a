# CORNER SLACKS
# The stock reports give the worst of both corners, so each corner gets its own sections here.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set file [open $corner_report w]
close $file

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $corner_report a]
        puts $file "=== corner $corner $check"
        close $file
        report_checks -path_delay $delay -scenes $corner -digits 4 \
            -fields {slew cap fanout} -format full_clock_expanded >> $corner_report
    }
}

# UNCONSTRAINED ENDPOINTS
set file [open $corner_report a]
puts $file "=== unconstrained endpoints"
close $file
check_setup -verbose -unconstrained_endpoints >> $corner_report
