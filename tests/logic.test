# Tests of scripts/logic.tcl's reading of the logic bench's output (its -log mode) on the logs in
# tests/cases/logic/*.out: a run with every case ok, one with a failed case, three runs summed,
# and runs cut short, garbled, with a case missing, repeated or of another set, or a summary that
# disagrees with the case lines; each runs the script's command line.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc logic_cmd {args} {
    global root
    set cmd [list [info nameofexecutable] [file join $root scripts logic.tcl] -log]
    foreach {set name} $args {
        lappend cmd $set [file join $::here cases logic $name.out]
    }
    set failed [catch {exec {*}$cmd 2>@1} output]
    return [list $failed $output]
}

# A log that must be read: "" when the script prints failures = N and every case line, else what
# went wrong.
proc reads {n args} {
    lassign [logic_cmd {*}$args] failed output
    if {$failed} { return "failed: $output" }
    if {![regexp -line {^failures = (\d+)$} $output -> got]} { return "printed no total: $output" }
    if {$got != $n} { return "failures = $got, expected $n" }
    set lines [regexp -all -line {^case \w+: } $output]
    if {$lines != 8 * [llength $args] / 2} { return "$lines case lines: $output" }
    return ""
}

# A log that must fail with pattern, and print no total.
proc fails {pattern args} {
    lassign [logic_cmd {*}$args] failed output
    if {!$failed} { return "passed where it must fail: $output" }
    if {![regexp -- $pattern $output]} { return "failed, but not with '$pattern': $output" }
    if {[regexp {(?m)^failures = } $output]} { return "failed, yet printed a total: $output" }
    return ""
}

test logic-all-ok "every case ok" -body { reads 0 typical all_ok } -result ""
test logic-one-fail "a failed case counts its failures" -body { reads 3 typical one_fail } -result ""
test logic-three-runs "three runs summed" -body {
    reads 6 typical one_fail typical all_ok typical one_fail
} -result ""
test logic-no-summary "a run cut short" -body {
    fails {did not reach its end} typical no_summary
} -result ""
test logic-missing-case "a case missing" -body { fails {no line of case ref_late} typical missing_case } -result ""
test logic-repeated-case "a case twice" -body { fails {two lines of case} typical repeated_case } -result ""
test logic-summary-mismatch "summary against case lines" -body {
    fails {summary says 2 failures, its cases 0} typical summary_mismatch
} -result ""
test logic-garbled "an unreadable case line" -body { fails {unreadable case line} typical garbled } -result ""
test logic-wrong-set "case lines of another set" -body { fails {not of the typical set} typical wrong_set } -result ""
test logic-missing-file "a log that is not there" -body { fails {couldn't open|no such file} typical no_such_log } -result ""
test logic-usage "an odd argument list" -body {
    lassign [logic_cmd] failed output
    expr {$failed && [regexp {usage} $output]}
} -result 1

cleanupTests
