# pumptable: the chip's pump table (rtl/pump_table.sv), read by the pump and loop benches

namespace eval pump {}

# Every code of the pump table's text, one row of 32 bands for each N from 20 to 32, as N -> codes with
# band 31 first, as the table lists them
proc pump::table_rows {text} {
    if {![regexp -line {^\s*module\s+pump_table\M} $text]} { error "no module pump_table in the table" }
    set rows [dict create]
    foreach line [split $text \n] {
        if {![regexp {:\s*row\s*=} $line] || [regexp {^\s*default\s*:} $line]} { continue }
        if {![regexp {^\s*6'd(\d+)\s*:\s*row\s*=\s*\{([^\}]*)\}\s*;\s*$} $line -> n entries]} {
            error "table line not read: [string trim $line]"
        }
        set n [scan $n %d]
        if {$n < 20 || $n > 32} { error "table row for N = $n, outside 20 to 32" }
        if {[dict exists $rows $n]} { error "table has two rows for N = $n" }
        set codes {}
        foreach entry [split $entries ,] {
            if {![regexp {^\s*6'd(\d+)\s*$} $entry -> code]} { error "table entry '[string trim $entry]' for N = $n not read" }
            set code [scan $code %d]
            if {$code < 1 || $code > 63} { error "table code $code for N = $n is not 1 to 63" }
            lappend codes $code
        }
        if {[llength $codes] != 32} { error "table row for N = $n holds [llength $codes] codes, not 32" }
        dict set rows $n $codes
    }
    set ordered [dict create]
    for {set n 20} {$n <= 32} {incr n} {
        if {![dict exists $rows $n]} { error "table has no row for N = $n" }
        dict set ordered $n [dict get $rows $n]
    }
    return $ordered
}

# Every code of the table, N = 20 first
proc pump::table_codes {text} {
    concat {*}[dict values [table_rows $text]]
}

# The code that the logic drives for a band and N, from the table file
proc pump::table_code {path band n} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "band '$band' is not 0 to 31" }
    if {![string is integer -strict $n]} { error "N '$n' is not an integer" }
    if {![file readable $path]} { error "pump table $path cannot be read" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows [table_rows $text]
    if {![dict exists $rows $n]} { error "the pump table has no row for N = $n" }
    lindex [dict get $rows $n] [expr {31 - $band}]
}
