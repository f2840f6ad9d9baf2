# Final-report hook: each corner's slack after routing, in 6_corners.rpt
source [file join [file dirname [info script]] corners.tcl]
write_corners 6_corners.rpt
