# Tests for the pump table reader in scripts/pumptable.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pumptable.tcl]
set cases [file join $here cases]
set table [file join $here .. rtl pump_table.sv]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test table-1.2 {every code, N = 20 first and band 31 first in each row} -body {
    set codes [pump::table_codes [slurp [file join $cases pump_table_good.sv]]]
    list [llength $codes] [lindex $codes 0] [lindex $codes [expr {6 * 32 + 5}]] [lindex $codes end]
} -result {416 58 33 7}

test table-1.3 {the committed table reads} -body {
    llength [pump::table_codes [slurp $table]]
} -result 416

test table-2.1 {a row of 31 codes} -body {
    pump::table_codes [regsub -line {^(\s*6'd24: row = \{)6'd20, } [slurp [file join $cases pump_table_good.sv]] {\1}]
} -returnCodes error -result {table row for N = 24 holds 31 codes, not 32}

test table-2.2 {an entry that is not a number} -body {
    pump::table_codes [regsub -line {^(\s*6'd28: .*)6'd20\};$} [slurp [file join $cases pump_table_good.sv]] "\\16'd2o\};"]
} -returnCodes error -result {table entry '6'd2o' for N = 28 not read}

test table-2.8 {a row line cut short} -body {
    pump::table_codes [regsub -line {(^\s*6'd22:.*)\};$} [slurp [file join $cases pump_table_good.sv]] {\1}]
} -returnCodes error -match glob -result {table line not read: 6'd22: row = *}

test table-2.4 {a missing row} -body {
    pump::table_codes [regsub -line {^\s*6'd26:.*$} [slurp [file join $cases pump_table_good.sv]] {}]
} -returnCodes error -result {table has no row for N = 26}

test table-2.5 {a row twice} -body {
    pump::table_codes [regsub -line {6'd26:} [slurp [file join $cases pump_table_good.sv]] {6'd25:}]
} -returnCodes error -result {table has two rows for N = 25}

test table-2.6 {code zero} -body {
    pump::table_codes [regsub {6'd7\}} [slurp [file join $cases pump_table_good.sv]] "6'd0\}"]
} -returnCodes error -result {table code 0 for N = 32 is not 1 to 63}

test table-2.7 {no module} -body {
    pump::table_codes [slurp [file join $cases pump_charge.log]]
} -returnCodes error -result {no module pump_table in the table}

# one entry for a band and N: the good table holds 58 at N = 20, band 31, 33 at N = 26, band 26 and 7 at
# N = 32, band 0, and 20 elsewhere

test table_code-1.1 {known entries at both ends of a row and inside it} -body {
    set good [file join $cases pump_table_good.sv]
    list [pump::table_code $good 31 20] [pump::table_code $good 0 20] [pump::table_code $good 26 26] \
        [pump::table_code $good 5 26] [pump::table_code $good 0 32] [pump::table_code $good 31 32]
} -result {58 20 33 20 7 20}

test table_code-1.2 {the committed table's entries for band 26 at N = 32 and band 24 at N = 20 (the eighth entry of its row)} -body {
    list [pump::table_code $table 26 32] [pump::table_code $table 24 20]
} -result {23 27}

test table_code-2.1 {a band or N outside the table fails} -body {
    set good [file join $cases pump_table_good.sv]
    list [catch {pump::table_code $good 32 26} one] $one [catch {pump::table_code $good -1 26} two] $two \
        [catch {pump::table_code $good 26 33} three] $three [catch {pump::table_code $good 26 x} four] $four
} -result {1 {band '32' is not 0 to 31} 1 {band '-1' is not 0 to 31} 1 {the pump table has no row for N = 33} 1 {N 'x' is not an integer}}

test table_code-2.2 {no table file, or a garbled one, fails} -body {
    list [catch {pump::table_code [file join $cases pump_table_none.sv] 26 32} one] $one \
        [catch {pump::table_code [file join $cases pump_charge.log] 26 32} two] $two
} -match glob -result {1 {pump table * cannot be read} 1 {no module pump_table in the table}}

cleanupTests
