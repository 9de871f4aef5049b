#!/usr/bin/env tclsh
# c0step.tcl: the largest and smallest step of C0 over its 511 code steps, from the table that
# benches/c0.sp writes (c0_table.txt).
#
#   step(k) = (C(k+1) - C(k)) / C(k) * 100      k = 0..510, in %
#
# The largest step is the loop's frequency step at the coarsest code (row c0_step: at most 0.2% at
# every code, and under mismatch); the smallest is the array's monotonicity (row c0_monotonic).
# Prints, as "name = value" lines:
#   step_worst_pct   the largest step, in %        step_worst_code  its k (the step from k to k+1)
#   step_least_pct   the smallest step, in %       step_least_code  its k
# Of equal steps the lowest k is given.
#
# usage: tclsh scripts/c0step.tcl TABLE
#   TABLE: lines "code c" (C in any unit, positive), codes 0..511 each once in ascending order,
#          then a line "end" (so that a table cut anywhere, even inside a number, is seen as cut);
#          '#' comment lines and blank lines allowed. Any other line, a missing, repeated or
#          out-of-order code, a non-positive C or a missing "end" ends the script with exit status 1.

namespace eval c0step {
    variable ncodes 512
}

proc c0step::fail {msg} {
    puts stderr "c0step: error: $msg"
    exit 1
}

proc c0step::isnum {s} {
    expr {[string is double -strict $s] && ![string match -nocase *nan* $s] && ![string match -nocase *inf* $s]}
}

# Read a table; returns the list of C for codes 0..511.
proc c0step::read_table {path} {
    variable ncodes
    if {![file readable $path]} { fail "$path: cannot read" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set cs {}
    set lineno 0
    set ended 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended} { fail "$path:$lineno: a line after \"end\"" }
        if {$line eq "end"} { set ended 1; continue }
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2} { fail "$path:$lineno: [llength $f] fields, expected 2 (code c)" }
        lassign $f code c
        if {![string is integer -strict $code]} { fail "$path:$lineno: code is not an integer: $code" }
        if {![isnum $c]} { fail "$path:$lineno: not a number: $c" }
        if {$code != [llength $cs]} {
            fail "$path:$lineno: code $code where code [llength $cs] was due (codes 0..[expr {$ncodes - 1}] in order)"
        }
        if {$c <= 0} { fail "$path:$lineno: C must be positive" }
        lappend cs $c
    }
    if {[llength $cs] != $ncodes} {
        fail "$path: [llength $cs] codes, expected $ncodes (truncated?)"
    }
    if {!$ended} { fail "$path: no \"end\" line (truncated?)" }
    return $cs
}

# Steps in %, k = 0..n-2.
proc c0step::steps {cs} {
    set st {}
    for {set k 0} {$k < [llength $cs] - 1} {incr k} {
        set a [lindex $cs $k]
        set b [lindex $cs [expr {$k + 1}]]
        # double(): a C written without a decimal point (6669) is an integer to expr
        lappend st [expr {double($b - $a) / $a * 100.0}]
    }
    return $st
}

# {value k} of the largest (dir 1) or smallest (dir -1) step; the lowest k of equal values.
proc c0step::pick {st dir} {
    set best [lindex $st 0]
    set at 0
    for {set k 1} {$k < [llength $st]} {incr k} {
        set v [lindex $st $k]
        if {$dir * ($v - $best) > 0} { set best $v; set at $k }
    }
    return [list $best $at]
}

proc c0step::main {argv} {
    if {[llength $argv] != 1} { fail "usage: c0step.tcl TABLE" }
    set st [steps [read_table [lindex $argv 0]]]
    lassign [pick $st 1] wv wk
    lassign [pick $st -1] lv lk
    puts "step_worst_pct = [format %.5f $wv]"
    puts "step_worst_code = $wk"
    puts "step_least_pct = [format %.5f $lv]"
    puts "step_least_code = $lk"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    c0step::main $argv
}
