# mismatch: seeded threshold draws (delvtrand) on the transistors of named subcircuits

namespace eval mismatch {
    variable sigma_min 0.015
}

# Standard normal draw from Tcl's seeded generator (Box-Muller, cosine branch only)
proc mismatch::gauss {} {
    set u1 [expr {rand()}]
    while {$u1 <= 0.0} { set u1 [expr {rand()}] }
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# A SPICE number with an optional scale suffix (20n, 2e-08, 0.02u), or an error
proc mismatch::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text \
            -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return $value
}

# Threshold sigma of one device line: sigma_min / sqrt(nfin x nf x L / 20 nm)
proc mismatch::sigma {line {sigma_min {}}} {
    if {$sigma_min eq {}} { set sigma_min $::mismatch::sigma_min }
    if {[regexp -nocase {\mdelvtrand\s*=} $line]} { error "device already has a delvtrand: $line" }
    if {![regexp -nocase {\mnfin\s*=\s*([0-9]+)(?:\s|$)} $line -> fins] || $fins < 1} {
        error "no whole nfin on device line: $line"
    }
    if {![regexp -nocase {\ml\s*=\s*(\S+)} $line -> length_text]} { error "no length on device line: $line" }
    if {[catch {number $length_text} length] || $length <= 0} {
        error "length '$length_text' unreadable on device line: $line"
    }
    set fingers 1
    if {[regexp -nocase {\mnf\s*=\s*(\S+)} $line -> fingers]
            && (![string is integer -strict $fingers] || $fingers < 1)} {
        error "fingers '$fingers' unreadable on device line: $line"
    }
    return [expr {$sigma_min / sqrt($fins * $fingers * $length / 20e-9)}]
}

# The netlist text with a delvtrand on every transistor (instance name N...) inside the named
# subcircuits, drawn in file order from the generator as it stands. A named subcircuit that the text
# does not define is an error.
proc mismatch::apply {text cells {sigma_min {}}} {
    set cells [string tolower $cells]
    set found {}
    set out {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            if {$current in $cells} { lappend found $current }
        }
        if {$current in $cells && [regexp -nocase {^\s*N} $line]} {
            set delta [expr {[gauss] * [sigma $line $sigma_min]}]
            set line [format "%s delvtrand=%.6g" $line $delta]
        }
        lappend out $line
        if {[regexp -nocase {^\s*\.ends} $line]} { set current {} }
    }
    foreach cell $cells {
        if {$cell ni $found} { error "no subcircuit '$cell' in the netlist" }
    }
    return [join $out \n]
}

# The same, after seeding the generator, so a seed always gives the same draws
proc mismatch::draw {text seed cells {sigma_min {}}} {
    if {![string is integer -strict $seed]} { error "seed '$seed' is not an integer" }
    expr {srand($seed)}
    return [apply $text $cells $sigma_min]
}

# One subcircuit of the text under a new name, without draws
proc mismatch::copy {text cell name} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found] && [string equal -nocase $found $cell]} {
            set inside 1
            regsub -nocase {^(\s*\.subckt\s+)\S+} $line "\\1$name" line
        }
        if {$inside} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                regsub -nocase {^(\s*\.ends)(\s+\S+)?} $line "\\1 $name" line
                lappend out $line
                return [join $out \n]
            }
            lappend out $line
        }
    }
    error "no subcircuit '$cell' in the netlist"
}
