# pll_ctrl through the stock ORFS flow, and our corner report in its final report step

proc run_flow {work} {
    set here [file dirname [file normalize [info script]]]
    set ::env(TMPDIR) /tmp
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$here/config.mk WORK_HOME=[file normalize $work] \
        finish >@ stdout 2>@ stderr
}

proc note {report text} {
    set file [open $report a]
    puts $file $text
    close $file
}

# worst register path of one kind, pin by pin
proc derate_path {report corner min_max label} {
    set path_end [lindex [find_timing_paths -path_delay $min_max -scenes $corner -sort_by_slack \
        -from [all_registers] -to [all_registers]] 0]
    if {$path_end eq ""} {
        error "no $min_max register path at corner $corner"
    }
    set ends [list [[[$path_end path] start_path] pin] [$path_end pin]]
    report_path $report $corner $min_max $label $ends
    return $ends
}

proc report_path {report corner min_max label ends} {
    note $report "derate path $corner $min_max $label"
    report_checks -path_delay $min_max -scenes $corner -through [lindex $ends 0] -to [lindex $ends 1] \
        -format full_clock_expanded -fields {input} -digits 6 >> $report
}

proc corner_report {} {
    set report $::env(REPORTS_DIR)/6_corners.rpt
    close [open $report w]
    note $report "time unit [format %.6g [sta::unit_scale time]] s"

    foreach corner $::env(CORNERS) {
        foreach min_max {max min} {
            note $report "slack $corner $min_max"
            report_checks -path_delay $min_max -scenes $corner -format slack_only -digits 3 >> $report
        }
    }

    # The same paths with the derate and with it unset, so the derate is read back from the timer.
    # This unsets the derate for the rest of the session, so it must come last.
    set late [derate_path $report slow max derated]
    set early [derate_path $report fast min derated]
    unset_timing_derate
    report_path $report slow max unset $late
    report_path $report fast min unset $early
}

if {[info commands report_worst_slack] eq ""} {
    run_flow [lindex $argv 0]
} else {
    corner_report
}
