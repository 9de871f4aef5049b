# Tests of scripts/agree.tcl's figure (the agree command bench) on model bench logs in
# tests/cases/agree/: a worked df_pct with the model above and below the transistors, and logs
# truncated, garbled or without the figure line, and a transistor frequency of zero, which must
# fail. Each case runs the script's command line, as the bench runs it on the Icarus output.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here misses.tcl]

proc run_log {name ftran} {
    global here root
    set cmd [list [info nameofexecutable] [file join $root scripts agree.tcl] -log \
                 [file join $here cases agree $name.out] -ftran $ftran]
    set failed [catch {exec {*}$cmd 2>@1} output]
    return [list $failed $output]
}

proc expect {name ftran pairs} {
    lassign [run_log $name $ftran] failed output
    if {$failed} { return "failed: $output" }
    foreach {key value tol} $pairs {
        if {![regexp -line "^$key = (\\S+)\$" $output -> got]} { return "printed no $key: $output" }
        if {abs($got - $value) > $tol} { return "$key = $got, expected $value +- $tol" }
    }
    return ""
}

proc must_fail {name ftran pattern} {
    lassign [run_log $name $ftran] failed output
    if {!$failed} { return "passed where it must fail: $output" }
    if {![regexp -- $pattern $output]} { return "failed, but not with '$pattern': $output" }
    if {[regexp {(?m)^\w+ = } $output]} { return "failed, yet printed a figure: $output" }
    return ""
}

test agree-above {the model 0.2% above the transistors} -body {
    misses::judge agree/above [expect known 32.0 {df_pct 0.2 1e-4 f_model_mhz 32.064 1e-6 f_tran_mhz 32.0 1e-6}]
} -result ok
test agree-below {the model 0.199% below the transistors} -body {
    misses::judge agree/below [expect known 32.128 {df_pct 0.199203 1e-5}]
} -result ok
test agree-truncated {a model log cut before its end fails} -body {
    misses::judge agree/truncated [must_fail truncated 32.0 {did not reach its end}]
} -result ok
test agree-garbled {a model frequency that is not a number fails} -body {
    misses::judge agree/garbled [must_fail garbled 32.0 {not a number}]
} -result ok
test agree-no-line {a model log without its figure line fails} -body {
    misses::judge agree/no_line [must_fail no_line 32.0 {no 'agree' line}]
} -result ok
test agree-ftran-zero {a transistor frequency of zero fails} -body {
    misses::judge agree/ftran_zero [must_fail known 0 {not above zero}]
} -result ok

cleanupTests
