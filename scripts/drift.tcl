# drift.tcl - the largest relative change of the locked frequency over a set of whole-loop runs
# against one reference run: the drift over temperature (drift bench) or the change over supply
# (supply bench). Each run's frequency comes from freq::measure, so each needs its own proof of
# lock; one run without lock fails the whole figure.
#
#   tclsh drift.tcl -name drift_pct -ref L0 L0=FILE0.raw L1=FILE1.raw ...
# prints "f_<label>_mhz = value" for every run in the order given, then
#   name = max over runs of |f/f_ref - 1| * 100
# and exits 1 with a reason on stderr on any failure.

source [file join [file dirname [info script]] freq.tcl]

namespace eval drift {}

# runs: a list of {label frequency}; returns the largest |f/f_ref - 1| in percent, and the label
# where it was found.
proc drift::worst {runs ref} {
    if {[llength $runs] < 2} { error "a drift needs two runs or more" }
    set fref ""
    foreach run $runs {
        if {[lindex $run 0] eq $ref} { set fref [lindex $run 1] }
    }
    if {$fref eq ""} { error "no run is labelled $ref, the reference" }
    set worst -1.0
    set where ""
    foreach run $runs {
        set d [expr {100.0 * abs([lindex $run 1] / $fref - 1.0)}]
        if {$d > $worst} {
            set worst $d
            set where [lindex $run 0]
        }
    }
    return [list $worst $where]
}

proc drift::main {argv} {
    set name drift_pct
    set ref ""
    set files {}
    set clamps {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -name   { set argv [lassign $argv name] }
            -ref    { set argv [lassign $argv ref] }
            -clamps { set argv [lassign $argv clamps] }
            -*      { error "unknown option $word" }
            *=*     {
                set label [string range $word 0 [expr {[string first = $word] - 1}]]
                if {![regexp {^[A-Za-z0-9_]+$} $label]} { error "label '$label' is not a plain word" }
                lappend files $label [string range $word [expr {[string first = $word] + 1}] end]
            }
            default { error "'$word' is not LABEL=FILE" }
        }
    }
    if {$ref eq ""} { error "-ref names the reference run" }
    set runs {}
    foreach {label path} $files {
        if {[catch {freq::measure [freq::read_raw $path] -clamps $clamps} r]} {
            error "run $label: $r"
        }
        lappend runs [list $label [dict get $r f_mhz]]
    }
    lassign [worst $runs $ref] value where
    foreach run $runs { puts [format "f_%s_mhz = %.6f" {*}$run] }
    puts [format "%s = %.6f" $name $value]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {drift::main $argv} message]} {
        puts stderr "drift.tcl: $message"
        exit 1
    }
}
