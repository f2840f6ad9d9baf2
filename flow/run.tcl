# Runs the control logic through the kit's stock ORFS asap7 flow: tclsh flow/run.tcl ?OUT? ?CORES?

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
set cores [expr {$argc > 1 ? [lindex $argv 1] : 1}]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![string is integer -strict $cores] || $cores < 1} { stop "'$cores' is not a number of cores" }
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    stop "FLOW_HOME does not name an ORFS flow folder"
}
set flow_home [file normalize $::env(FLOW_HOME)]

# Everything the flow writes stays under OUT, never in the kit or the checkout.
set inside_kit [string equal -length [string length $flow_home/] $out/ $flow_home/]
set inside_repository [expr {[string equal -length [string length $root/] $out/ $root/]
                             && ![string equal -length [string length $root/build/] $out/ $root/build/]}]
if {$inside_kit || $inside_repository} { stop "$out is not a build folder" }

# fresh run, but only over a folder that this script made
if {[file isdirectory $out] && [llength [glob -nocomplain -directory $out *]] > 0
        && ![file exists [file join $out flow.log]]} {
    stop "$out holds files of another kind"
}
file delete -force $out
file mkdir [file join $out home]

# The tools keep their settings in HOME, which may be empty or unset.
set ::env(HOME) [file join $out home]

# Pin access in the router spends much of its time in malloc. jemalloc, where it is installed, cut that step by
# 10 to 40 % in our runs.
set jemalloc {}
foreach library {/usr/lib/x86_64-linux-gnu/libjemalloc.so.2 /lib/x86_64-linux-gnu/libjemalloc.so.2} {
    if {[file exists $library]} {
        set jemalloc $library
        set ::env(LD_PRELOAD) $library
        break
    }
}

source [file join $root scripts flowreport.tcl]
set log [file join $out flow.log]
set handle [open $log w]
puts $handle "allocator: [expr {$jemalloc eq {} ? {glibc} : $jemalloc}]"
close $handle
set start [clock milliseconds]

proc flow_make {target} {
    global flow_home out root cores log start
    set command [list make -f [file join $flow_home Makefile] -C $out \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$out \
        FLOW_HOME=$flow_home \
        NUM_CORES=$cores \
        $target]
    if {[catch {exec {*}$command >> $log 2>@1}]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        set wall [expr {([clock milliseconds] - $start) / 1000.0}]
        stop "the flow failed in '$target' after [format %.0f $wall] s, see $log:\n[string range [string trim $text] end-1500 end]"
    }
}

proc write_stage {stage} {
    global out
    set handle [open [file join $out stage] w]
    puts $handle $stage
    close $handle
}

set results [file join $out results asap7 pucrel_ctrl base]
set reports [file join $out reports asap7 pucrel_ctrl base]

# Routing is most of the flow's time, so a design that already misses setup once ORFS has built the tree and
# repaired its timing stops there.
flow_make cts
if {[catch {flowreport::corners [file join $reports 4_cts_corners.rpt] {slow fast}} figures]} {
    stop "the stage report after cts does not read: $figures"
}
set setup [flowreport::worst $figures setup_]
if {$setup < 0} {
    write_stage cts
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "flow: stopped after cts in %.0f s, setup slack %.4f ns, not routed" $wall $setup]
    exit 0
}

flow_make finish
foreach file {6_final.odb 6_final.gds} {
    if {![file exists [file join $results $file]]} { stop "the flow wrote no $file" }
}
write_stage finish
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
puts "flow: done in [format %.0f $wall] s, results in $results"
