# Tests of scripts/cal.tcl's figures (the cal command bench) on bench logs in tests/cases/cal/: a
# log with worked figures, the worst of each figure at the first and at the last temperature, and
# logs truncated, garbled, short of a temperature or with a repeated one, which must fail. Each
# case runs the script's command line on the log, as the bench runs it on the Icarus output.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here misses.tcl]

proc run_log {name} {
    global here root
    set cmd [list [info nameofexecutable] [file join $root scripts cal.tcl] -log [file join $here cases cal $name.out]]
    set failed [catch {exec {*}$cmd 2>@1} output]
    return [list $failed $output]
}

# Returns "" when every expected figure is printed within its tolerance.
proc expect {name pairs} {
    lassign [run_log $name] failed output
    if {$failed} { return "failed: $output" }
    foreach {key value tol} $pairs {
        if {![regexp -line "^$key = (\\S+)\$" $output -> got]} { return "printed no $key: $output" }
        if {abs($got - $value) > $tol} { return "$key = $got, expected $value +- $tol" }
    }
    return ""
}

proc must_fail {name pattern} {
    lassign [run_log $name] failed output
    if {!$failed} { return "passed where it must fail: $output" }
    if {![regexp -- $pattern $output]} { return "failed, but not with '$pattern': $output" }
    if {[regexp {(?m)^\w+ = } $output]} { return "failed, yet printed a figure: $output" }
    return ""
}

test cal-known {worked figures} -body {
    misses::judge cal/known [expect known {error_pct 0.2 1e-4 error_temp_c 85 0 error_sar_pct 0.3125 1e-4
        drift_pct 0.5 1e-4 time_us 702.5 1e-3 code_m40 20 0 code_0 101 0 code_27 178 0 code_85 300 0
        code_125 417 0}]
} -result ok
test cal-worst-first {the worst of each figure at -40 C} -body {
    misses::judge cal/worst_first [expect worst_first {error_pct 0.5 1e-4 error_temp_c -40 0
        drift_pct 0.5 1e-4 time_us 790 1e-3}]
} -result ok
test cal-worst-last {the worst of each figure at 125 C} -body {
    misses::judge cal/worst_last [expect worst_last {error_pct 0.5 1e-4 error_temp_c 125 0
        drift_pct 0.5 1e-4 time_us 790 1e-3}]
} -result ok
test cal-truncated {a log cut before its end fails} -body {
    misses::judge cal/truncated [must_fail truncated {did not reach its end}]
} -result ok
test cal-garbled {a frequency that is not a number fails} -body {
    misses::judge cal/garbled [must_fail garbled {not a number}]
} -result ok
test cal-missing-temp {a temperature without its calibration fails} -body {
    misses::judge cal/missing_temp [must_fail missing_temp {no 'cal' line at 0 C}]
} -result ok
test cal-repeated {two lines at one temperature fail} -body {
    misses::judge cal/repeated [must_fail repeated {two 'drift' lines at 27 C}]
} -result ok
test cal-no-file {a missing log fails} -body {
    misses::judge cal/no_file [must_fail no_such_log {no such file|couldn't open}]
} -result ok

cleanupTests
