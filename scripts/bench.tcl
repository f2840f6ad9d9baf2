# bench: what every Pucrel bench script shares (environment, plain decks, ngspice runs, measured values)

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The SIGNOFF_* settings a bench needs, as a dict keyed by the lower-case name without the prefix.
# A missing or empty setting ends the bench.
proc bench::start {bench_name {names {HEADER NETLIST DIR VDD}}} {
    variable name
    set name $bench_name
    set settings [dict create]
    foreach key $names {
        set variable SIGNOFF_$key
        if {![info exists ::env($variable)] || $::env($variable) eq ""} { fail "$variable is not set" }
        dict set settings [string tolower $key] $::env($variable)
    }
    return $settings
}

# A run deck from a plain deck of benches/: its `.include header.sp` and `.include cells.sp` lines point at
# signoff's model header and cell netlist, and each given parameter replaces the default on its `.param` line.
# A parameter the deck does not declare is an error, so a misspelt name cannot pass unseen.
proc bench::deck {source path {parameters {}}} {
    set handle [open $source]
    set text [read $handle]
    close $handle

    foreach {file variable} {header.sp SIGNOFF_HEADER cells.sp SIGNOFF_NETLIST} {
        set pattern "(?n)^\\.include\\s+$file\\s*$"
        if {![regexp $pattern $text]} { error "$source has no '.include $file' line" }
        if {![info exists ::env($variable)]} { error "$variable is not set" }
        regsub $pattern $text ".include $::env($variable)" text
    }

    dict for {key value} $parameters {
        set pattern "(?n)^(\\.param\\s+$key\\s*=\\s*)\\S+"
        if {![regexp $pattern $text]} { error "$source declares no parameter '$key'" }
        regsub $pattern $text "\\1$value" text
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs ngspice on one deck, one thread, and returns its log. ngspice can abort with exit code 0, so the log
# is read for errors as well; `allowed` lists patterns of lines that a deck expects (a measure that finds no
# edge on a stopped divider, say) and that are dropped before the check.
proc bench::ngspice {deck {allowed {}}} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: [string range $message 0 200]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set checked $text
    foreach pattern $allowed {
        regsub -all -line -nocase $pattern $checked {} checked
    }
    foreach pattern {{(?i)^\s*error} {(?i)aborted} {(?i)timestep too small} {(?i)singular matrix} {(?i)fatal}} {
        if {[regexp -line $pattern $checked line]} { error "ngspice reported '[string trim $line]' in $log" }
    }
    return $text
}

# A value printed as "name = number" in a log; empty when the line is missing or its value is no number
proc bench::value {log name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]
            && [string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
        return $value
    }
    return {}
}

# The same, where a missing value is an error
proc bench::required {log name} {
    set value [value $log $name]
    if {$value eq {}} { error "the log has no number for '$name'" }
    return $value
}

# One figure line as signoff reads it
proc bench::figure {name format value} {
    puts "$name = [format $format $value]"
}
