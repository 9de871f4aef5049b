# Tests of scripts/freq.tcl and scripts/drift.tcl on the synthetic raw files that rawgen.tcl writes
# from tests/cases/freq/*.case. Each case runs the scripts' command line, as the benches do.
# A case listed in tests/misses.txt that fails is reported as a known miss and does not fail the
# suite; an unlisted failure does.

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rawgen.tcl]
source [file join $here misses.tcl]

set work [makeDirectory freq_raw]

proc raw_of {name} {
    global here work
    set path [file join $work $name.raw]
    if {![file exists $path]} {
        rawgen::write [rawgen::parse [file join $here cases freq $name.case]] $path
    }
    return $path
}

# Runs a case; returns "" when it behaves as its file says, else what went wrong.
proc run_case {name} {
    global here root
    set case [rawgen::parse [file join $here cases freq $name.case]]
    if {[llength [dict get $case runs]]} {
        set cmd [list [info nameofexecutable] [file join $root scripts drift.tcl] {*}[dict get $case args]]
        foreach run [dict get $case runs] {
            lassign [split $run =] label other
            lappend cmd $label=[raw_of $other]
        }
    } else {
        set cmd [list [info nameofexecutable] [file join $root scripts freq.tcl] {*}[dict get $case args] [raw_of $name]]
    }
    set failed [catch {exec {*}$cmd 2>@1} output]
    set pattern [dict get $case fails]
    if {$pattern ne ""} {
        if {!$failed} { return "passed where it must fail: $output" }
        if {![regexp -- $pattern $output]} { return "failed, but not with '$pattern': $output" }
        if {[regexp {(?m)^\w+ = } $output]} { return "failed, yet printed a figure: $output" }
        return ""
    }
    if {$failed} { return "failed: $output" }
    foreach e [dict get $case expect] {
        lassign $e key value tol
        if {![regexp -line "^$key = (\\S+)\$" $output -> got]} { return "printed no $key: $output" }
        if {abs($got - $value) > $tol} { return "$key = $got, expected $value +- $tol" }
    }
    return ""
}

foreach path [lsort [glob [file join $here cases freq *.case]]] {
    set name [file rootname [file tail $path]]
    test freq-$name "case $name" -body { misses::judge freq/$name [run_case $name] } -result ok
}

cleanupTests
