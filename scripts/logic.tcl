# logic.tcl - the logic command bench: the calibration logic (rtl/sibtick_cal.sv) around the
# real-number model (model/sibtick_model.sv) in Icarus, through the self-checking bench
# benches/logic_tb.sv, on three parameter sets: slow, typical and fast, the files that the
# parameter deck wrote at ss_cold, tt and ff_hot with no mismatch (tests/cases/model/ss_cold.txt,
# tt.txt, ff_hot.txt; each names its run).
#
# For each set: iverilog -g2012 with the set's file as logic_tb.PARAMS, then vvp with +SET=NAME
# +ALL (every case). Prints each case's line as the bench printed it ("case CASE_SET: ok" or
# "case CASE_SET: FAIL (n): what"), then
#   failures = N      the sum of the cases' failures over the three sets
# It exits 1, with no "failures" line, when a run does not reach its end: a compile error, a
# failed vvp ($fatal of the model or of the bench's time limit), a case line missing, repeated or
# unreadable, no "logic_tb failures" summary or one that disagrees with the case lines.
#
#   tclsh scripts/logic.tcl                   (from the project's root; runs under $SIGNOFF_DIR
#                                              when set, else build/logic)
#   tclsh scripts/logic.tcl -log SET FILE ... (the case lines from bench logs alone: the tests)

set here [file dirname [file normalize [info script]]]

namespace eval logic {
    variable sets {slow typical fast}
    variable files {slow ss_cold typical tt fast ff_hot}
    variable cases {normal en_after_done en_mid_search ref_absent ref_late ref_runt
                    ref_stop_after_done rst_mid_search}
}

# Reads one run's output text (parameter set NAME); returns a list of {case ok|FAIL n line} in
# the bench's order, or an error when the run did not reach its end.
proc logic::parse {set text} {
    variable cases
    set seen [dict create]
    set out {}
    set summary ""
    set sum 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^logic_tb failures = (\S+)$} $line -> n]} {
            if {$summary ne ""} { error "two summary lines in the $set run" }
            if {![string is integer -strict $n] || $n < 0} { error "unreadable summary: $line" }
            set summary $n
            continue
        }
        if {![regexp {^case\s} $line]} { continue }
        if {$summary ne ""} { error "a case line after the summary in the $set run: $line" }
        if {[regexp {^case (\w+): ok$} $line -> name]} {
            set n 0
        } elseif {[regexp {^case (\w+): FAIL \((\d+)\): } $line -> name n]} {
            if {$n < 1} { error "a failed case with no failure: $line" }
        } else {
            error "unreadable case line: $line"
        }
        set suffix _$set
        if {[string range $name end-[expr {[string length $suffix] - 1}] end] ne $suffix} {
            error "case $name is not of the $set set"
        }
        set c [string range $name 0 end-[string length $suffix]]
        if {$c ni $cases} { error "unknown case $name" }
        if {[dict exists $seen $c]} { error "two lines of case $name" }
        dict set seen $c 1
        lappend out [list $name [expr {$n ? "FAIL" : "ok"}] $n $line]
        incr sum $n
    }
    if {$summary eq ""} { error "the $set run did not reach its end (no 'logic_tb failures' line)" }
    foreach c $cases {
        if {![dict exists $seen $c]} { error "no line of case ${c}_$set" }
    }
    if {$summary != $sum} { error "the $set run's summary says $summary failures, its cases $sum" }
    return $out
}

# Prints the case lines of all runs and the total; runs is a list of parse results.
proc logic::report {runs} {
    set total 0
    foreach run $runs {
        foreach c $run {
            lassign $c name status n line
            puts $line
            incr total $n
        }
    }
    puts "failures = $total"
}

# Compiles and runs the bench on one parameter set in DIR; returns its output text.
proc logic::icarus {dir set} {
    set root [file dirname $::here]
    set params [file join $root tests cases model [dict get $logic::files $set].txt]
    if {![file readable $params]} { error "no parameter file $params" }
    set vvp [file join $dir logic_$set.vvp]
    set srcs [list [file join $root benches logic_tb.sv] [file join $root rtl sibtick_cal.sv] \
                  [file join $root model sibtick_model.sv]]
    if {[catch {exec iverilog -g2012 -s logic_tb -P logic_tb.PARAMS="$params" -o $vvp {*}$srcs 2>@1} msg]} {
        error "iverilog ($set): $msg"
    }
    set log [file join $dir logic_$set.log]
    set status [catch {exec vvp -n $vvp +SET=$set +ALL >$log 2>@1} msg]
    set f [open $log]
    set text [read $f]
    close $f
    if {$status} { error "vvp ($set) failed: [string range $text end-600 end] $msg" }
    return $text
}

proc logic::main {argv} {
    variable sets
    set runs {}
    if {[lindex $argv 0] eq "-log"} {
        set args [lrange $argv 1 end]
        if {[llength $args] == 0 || [llength $args] % 2} { error "usage: logic.tcl -log SET FILE ..." }
        foreach {set file} $args {
            set f [open $file]
            set text [read $f]
            close $f
            lappend runs [parse $set $text]
        }
    } elseif {[llength $argv]} {
        error "usage: logic.tcl \[-log SET FILE ...\]"
    } else {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set dir $::env(SIGNOFF_DIR)
        } else {
            set dir [file join [file dirname $::here] build logic]
        }
        file mkdir $dir
        foreach set $sets {
            lappend runs [parse $set [icarus $dir $set]]
        }
    }
    report $runs
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
