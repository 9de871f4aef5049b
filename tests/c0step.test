# Tests of scripts/c0step.tcl. Run: tclsh tests/c0step.test (from anywhere); exits 1 on a failure.
# Inputs in tests/cases/c0step/: synthetic C0 tables with a known answer (written by the formula in
# their header lines), and broken tables made here from them.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts c0step.tcl]
set cases [file join $root tests cases c0step]
set tmp [file join [::tcltest::temporaryDirectory] c0step_tmp_[pid]]
file mkdir $tmp

# run the script; returns a dict of its "name = value" lines, or raises on a non-zero exit
proc run {args} {
    set out [exec [info nameofexecutable] $::script {*}$args 2>@1]
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
# exit status of a run that must fail
proc run_status {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} msg opts]} {
        return [lindex [dict get $opts -errorcode] end]
    }
    return 0
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc write {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}
proc slurp {p} { set fh [open $p]; set t [read $fh]; close $fh; return $t }
proc answer {d} {
    list [format %.4f [dict get $d step_worst_pct]] [dict get $d step_worst_code] \
         [format %.4f [dict get $d step_least_pct]] [dict get $d step_least_code]
}

# ---- known answers: a 0.25% step among 0.15% steps (a factor of 2 or a wrong code shows)
test known-step {one 0.25% step at code 300, one 0.05% step at code 100} -body {
    answer [run [file join $cases step025_at_300.txt]]
} -result {0.2500 300 0.0500 100}

# ---- the worst picks, unequal extremes in both orders
test worst-first {the largest step is the first (code 0), the smallest the last (code 510)} -body {
    answer [run [file join $cases worst_first.txt]]
} -result {0.2500 0 0.0500 510}

test worst-last {the largest step is the last (code 510), the smallest the first (code 0)} -body {
    answer [run [file join $cases worst_last.txt]]
} -result {0.2500 510 0.0500 0}

test falling-step {a falling step is the least, with its sign (a non-monotonic array shows)} -body {
    set lines [split [string trimright [slurp [file join $cases step025_at_300.txt]] \n] \n]
    set out {}
    foreach line $lines {
        if {[regexp {^401 (\S+)$} $line -> c]} { set line "401 [expr {$c * 0.98}]" }
        lappend out $line
    }
    set d [run [write falling.txt [join $out \n]\n]]
    list [expr {[dict get $d step_least_pct] < -1.8}] [dict get $d step_least_code]
} -result {1 400}

test integer-values {C values without a decimal point (ngspice writes 6669 for 6669.00) are steps too} -body {
    # every C rounded to an integer: the 0.15% steps stay 6-13 units, the 0.25% one 10-21
    set out {}
    foreach line [split [string trimright [slurp [file join $cases step025_at_300.txt]] \n] \n] {
        if {[regexp {^(\d+) (\S+)$} $line -> k c]} { set line "$k [expr {round($c)}]" }
        lappend out $line
    }
    set d [run [write integers.txt [join $out \n]\n]]
    list [dict get $d step_worst_code] [expr {[dict get $d step_least_pct] > 0.03}]
} -result {300 1}

# ---- broken tables must fail with a non-zero exit
set good [slurp [file join $cases step025_at_300.txt]]

test truncated-row {a table cut inside its last row (a shorter number is still a number) fails} -body {
    set t [string trimright $good \n]
    set t [string range $t 0 [expr {[string last "\n511 " $t] + 9}]]
    run_status [write cut_row.txt $t]
} -result 1

test no-end {a table without its end line fails} -body {
    run_status [write no_end.txt [regsub -line {^end$} $good {}]]
} -result 1

test after-end {a row after the end line fails} -body {
    run_status [write after_end.txt "${good}512 9000\n"]
} -result 1

test truncated-rows {a table cut at a row boundary (codes 0..499) fails} -body {
    set keep {}
    foreach line [split $good \n] {
        if {[regexp {^(\d+) } $line -> k] && $k >= 500} continue
        lappend keep $line
    }
    run_status [write cut_rows.txt [join $keep \n]]
} -result 1

test garbled-field {a non-numeric C fails} -body {
    run_status [write garbled.txt [regsub -line {^250 \S+$} $good {250 4.1x3}]]
} -result 1

test garbled-nan {a nan fails} -body {
    run_status [write nan.txt [regsub -line {^250 \S+$} $good {250 nan}]]
} -result 1

test extra-field {a row with three fields fails} -body {
    run_status [write extra.txt [regsub -line {^250 (\S+)$} $good {250 \1 7}]]
} -result 1

test repeated-code {a repeated code (and so a missing one) fails} -body {
    run_status [write repeated.txt [regsub -line {^251 } $good {250 }]]
} -result 1

test negative-c {a non-positive C fails} -body {
    run_status [write negative.txt [regsub -line {^0 \S+$} $good {0 -4000}]]
} -result 1

test empty {an empty table fails} -body {
    run_status [write empty.txt ""]
} -result 1

test missing-file {a missing table fails} -body {
    run_status [file join $tmp nowhere.txt]
} -result 1

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
