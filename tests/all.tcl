# Runs every *.test file here, each in its own tclsh, and totals the results

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set files [lsort [glob -nocomplain -directory $directory *.test]]
if {![llength $files]} {
    puts "no test files in $directory"
    incr failed
}

foreach file $files {
    set summary 0
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)} $line \
                -> file_passed file_failed]} {
            incr passed $file_passed
            incr failed $file_failed
            set summary 1
        }
    }

    # A file that dies before its summary counts as one failure.
    if {[catch {close $pipe} message]} {
        puts $message
    }
    if {!$summary} {
        puts "[file tail $file]: ended without a summary"
        incr failed
    }
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
