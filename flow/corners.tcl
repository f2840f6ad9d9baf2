# Worst slack of each corner alone, and the core area, as a report for the flow bench

proc corners_section {report title} {
    set handle [open $report a]
    puts $handle "\n=========================================================================="
    puts $handle $title
    puts $handle "--------------------------------------------------------------------------"
    close $handle
}

proc write_corners {name} {
    set report [file join $::env(REPORTS_DIR) $name]
    close [open $report w]

    # report_units prints to the terminal only
    corners_section $report units
    sta::redirect_string_begin
    report_units
    set units [sta::redirect_string_end]
    set handle [open $report a]
    puts -nonewline $handle $units
    close $handle

    # The stock report's worst paths mix the corners, so each is reported with only its own scene.
    foreach corner $::env(CORNERS) {
        foreach {delay check} {max setup min hold} {
            corners_section $report "corner $corner $check report_checks -path_delay $delay"
            report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
        }
    }

    set core [[ord::get_db_block] getCoreArea]
    set micron [[ord::get_db_block] getDbUnitsPerMicron]
    corners_section $report "core area"
    set handle [open $report a]
    puts $handle [format "core area %.2f um^2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
    close $handle
}
