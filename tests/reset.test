# Tests of scripts/reset.tcl's reading of the reset bench's output (benches/reset_tb.sv), on the
# outputs in tests/cases/reset/: clean.txt and code_unreset.txt are Icarus runs (the gate-level
# netlist; the RTL with CODE left out of the reset), the others are edited from them.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts reset.tcl]

proc case_text {name} {
    global here
    set f [open [file join $here cases reset $name.txt]]
    set t [read $f]
    close $f
    return $t
}

# Unknown output bits of a case, through the script's own procedures.
proc unknown_of {name} {
    return [reset::unknown_bits [reset::parse [case_text $name]]]
}

test reset-clean {a clean run: no unknown output bit} -body {
    unknown_of clean
} -result 0

test reset-code-unreset {CODE out of reset: 9 bits in each of the 3 phases} -body {
    unknown_of code_unreset
} -result 27

test reset-mixed {phases add up: 10 + 1 + 0} -body {
    unknown_of mixed
} -result 11

test reset-phase-counts {each phase's checks and mask are read} -body {
    set p [reset::parse [case_text mixed]]
    list [dict get $p held checks] [dict get $p released mask] [dict get $p running unknown_bits]
} -result {20 1,000000000 0}

foreach {name pattern} {
    truncated    {phase running not printed}
    no_end       {no end line}
    twice        {printed twice}
    no_checks    {made no check}
    empty        {phase held not printed}
    garbled_mask {does not give 2 unknown bits}
} {
    test reset-fail-$name "case $name fails" -body {
        list [catch {unknown_of $name} msg] [regexp -- $pattern $msg]
    } -result {1 1}
}

cleanupTests
