# Tests of flow/flow.tcl's report reading, on the reports in tests/cases/flow/: drc_94.rpt is the
# detailed router's report after its first iteration on a smaller block with the same ports (94
# violations), sta_slow.rpt and sta_fast.rpt are the script's OpenSTA reports of one flow run; the
# others are edited from them.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow flow.tcl]

proc case {name} {
    global here
    return [file join $here cases flow $name]
}

# ---- detailed route DRC report

test flow-drc-known {the router's report: one entry a violation} -body {
    flow::route_violations [case drc_94.rpt]
} -result 94

test flow-drc-empty {an empty report: no violation} -body {
    flow::route_violations [case drc_empty.rpt]
} -result 0

test flow-drc-garbled {text without entries fails} -body {
    list [catch {flow::route_violations [case drc_garbled.rpt]} msg] [regexp {no violation entries} $msg]
} -result {1 1}

test flow-drc-missing {a missing report fails} -body {
    list [catch {flow::route_violations [case no_such.rpt]} msg] [regexp {missing} $msg]
} -result {1 1}

# ---- one corner's timing report

test flow-sta-known {the slow corner's report} -body {
    flow::corner_slacks [case sta_slow.rpt]
} -result {setup 8.6887 hold 0.6376}

test flow-sta-known-fast {the fast corner's report} -body {
    flow::corner_slacks [case sta_fast.rpt]
} -result {setup 10.6522 hold 0.1619}

foreach {name pattern} {
    sta_truncated.rpt     {truncated}
    sta_nohold.rpt        {expected one 'worst slack min' line}
    sta_inf.rpt           {not a number}
    sta_unconstrained.rpt {no constrained path}
    sta_error.rpt         {truncated}
    no_such.rpt           {missing}
} {
    test flow-sta-fail-$name "$name fails" -body {
        list [catch {flow::corner_slacks [case $name]} msg] [regexp -- $pattern $msg]
    } -result {1 1}
}

# ---- the least over two corners, the worse one first and last

test flow-least-split {setup worst at slow, hold worst at fast: each taken where it is} -body {
    list [flow::least_slacks [list [case sta_slow.rpt] [case sta_fast.rpt]]] \
         [flow::least_slacks [list [case sta_fast.rpt] [case sta_slow.rpt]]]
} -result {{setup 8.6887 hold 0.1619} {setup 8.6887 hold 0.1619}}

test flow-least-worse-first {the corner worse in both first} -body {
    flow::least_slacks [list [case sta_negative.rpt] [case sta_fast.rpt]]
} -result {setup -0.2500 hold -0.0300}

test flow-least-worse-last {the corner worse in both last} -body {
    flow::least_slacks [list [case sta_fast.rpt] [case sta_negative.rpt]]
} -result {setup -0.2500 hold -0.0300}

test flow-least-one-bad {one unreadable corner fails the pair} -body {
    list [catch {flow::least_slacks [list [case sta_fast.rpt] [case sta_truncated.rpt]]} msg] \
         [regexp {truncated} $msg]
} -result {1 1}

test flow-least-none {no corner report fails} -body {
    catch {flow::least_slacks {}}
} -result 1

cleanupTests
