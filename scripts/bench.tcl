# bench: what every Pucrel bench script shares (environment, plain decks, ngspice runs, measured values)

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name
    # Sourced again by a shared script, the file must not rename a bench that has started.
    if {![info exists name]} { set name bench }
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
# Other relative includes (the parents in circuits/) are made absolute, because the run deck lives elsewhere.
# A parameter the deck does not declare is an error, so a misspelt name cannot pass unseen.
proc bench::deck {source path {parameters {}}} {
    set handle [open $source]
    set text [read $handle]
    close $handle

    foreach {file variable} {header.sp SIGNOFF_HEADER cells.sp SIGNOFF_NETLIST} {
        set pattern "(?n)^\\.include\\s+[string map {. \\.} $file]\\s*$"
        if {![regexp $pattern $text]} { error "$source has no '.include $file' line" }
        if {![info exists ::env($variable)] || $::env($variable) eq ""} { error "$variable is not set" }
        regsub $pattern $text [literal ".include [file normalize $::env($variable)]"] text
    }

    set folder [file dirname [file normalize $source]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $folder $file]"
        }
        lappend lines $line
    }
    set text [join $lines \n]

    dict for {key value} $parameters {
        if {![regexp {^\w+$} $key]} { error "'$key' is not a parameter name" }
        set pattern "(?n)^(\\.param\\s+$key\\s*=\\s*)\\S+"
        set count [regexp -all $pattern $text]
        if {$count == 0} { error "$source declares no parameter '$key'" }
        if {$count > 1} { error "$source declares parameter '$key' $count times" }
        if {$value eq "" || [regexp {\s} $value]} { error "parameter '$key' gets '$value', not one word" }
        regsub $pattern $text "\\1[literal $value]" text
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Text that regsub puts in as it stands
proc bench::literal {text} {
    string map {\\ \\\\ & \\&} $text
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
    # A singular matrix at the operating point is only a warning: ngspice goes on to gmin stepping,
    # and if that fails too it says so in one of these lines.
    foreach line [split $checked \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|fatal} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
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

proc bench::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CPU seconds of every child process this bench has waited for (ngspice runs), from /proc/self/stat
proc bench::cpu {} {
    variable ticks
    if {![info exists ticks]} { set ticks [exec getconf CLK_TCK] }
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    # The command name in parentheses may hold spaces; the fields after it are fixed.
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set user [lindex $fields 13]
    set system [lindex $fields 14]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "/proc/self/stat holds no child times"
    }
    expr {($user + $system) / double($ticks)}
}
