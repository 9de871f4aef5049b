# Tests of scripts/trim.tcl (the trim search of the drift and supply benches) on the synthetic raw
# files that rawgen.tcl writes from tests/cases/trim/*.case: known codes, rounding both ways, the
# run's code, both clamps, a loop not settled, and raw files truncated, garbled or missing. Each
# case runs the script's command line, as scripts/loopruns.tcl's search does its procedure.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here rawgen.tcl]
source [file join $here misses.tcl]

set work [makeDirectory trim_raw]

proc run_case {name} {
    global here root work
    set case [rawgen::parse [file join $here cases trim $name.case]]
    set raw [file join $work $name.raw]
    rawgen::write $case $raw
    set cmd [list [info nameofexecutable] [file join $root scripts trim.tcl] {*}[dict get $case args] $raw]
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

foreach path [lsort [glob [file join $here cases trim *.case]]] {
    set name [file rootname [file tail $path]]
    test trim-$name "case $name" -body { misses::judge trim/$name [run_case $name] } -result ok
}

# The rounding and clamps of the law itself, without a raw file.
test trim-law-exact {code_for: f at code 177 returns 177} -body {
    lindex [trim::code_for 32e6 177 507 32e6] 0
} -setup { source [file join $root scripts trim.tcl] } -result 177
test trim-law-half {code_for: a factor of 2 in f is far past the top: clamped at 511} -body {
    lindex [trim::code_for 64e6 177 507 32e6] 0
} -result 511
test trim-law-zero {code_for: a frequency of 0 fails} -body {
    catch {trim::code_for 0 177 507 32e6}
} -result 1

cleanupTests
