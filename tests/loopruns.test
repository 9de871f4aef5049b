# Tests of scripts/loopruns.tcl (the whole-loop command benches) with a stand-in for ngspice
# (tests/cases/loopruns/bin/ngspice, which writes synthetic runs): the trim search's code reaches
# every run of the drift and supply benches; a stage's runs overlap in time, and the search comes
# before them; the decks carry each run's temperature or supply; a run that fails fails the bench
# after the others are measured. The load cell comes from the kit under PDK_ROOT.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bin [file join $here cases loopruns bin]
set work [file normalize [makeDirectory loopruns_work [temporaryDirectory]]]

# Runs a bench in a fresh folder; returns {status output folder}.
proc bench {name args} {
    global root bin work
    set dir [file join $work $name[incr ::count]]
    file delete -force $dir
    file mkdir $dir
    foreach f {header.spice cells.spice} {
        set fh [open [file join $dir $f] w]; puts $fh "* stand-in $f"; close $fh
    }
    set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
                 SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_CORNER tt SIGNOFF_TEMP 27 \
                 SIGNOFF_VDD 1.8 PATH $bin:$::env(PATH) {*}$args]
    set saved [array get ::env]
    array set ::env $env
    catch {unset ::env(SIBTICK_JOBS)}
    set status [catch {exec [info nameofexecutable] [file join $root scripts loopruns.tcl] $name 2>@1} output]
    foreach {k v} $env { unset ::env($k) }
    array set ::env $saved
    return [list $status $output $dir]
}

# A run's start and end, from the CPU-time line of its log.
proc span {dir label} {
    set fh [open [file join $dir $label run.log]]; set text [read $fh]; close $fh
    regexp {from (\S+) to (\S+)} $text -> t0 t1
    return [list $t0 $t1]
}
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

test loopruns-drift-code {the search's code (134) reaches all five temperature runs} -body {
    lassign [bench drift] status output dir
    set codes {}
    foreach label {tm40 t0 t27 t85 t125} {
        regexp -line {^\.param code = (\d+)$} [slurp [file join $dir $label run.sp]] -> c
        lappend codes $c
    }
    list $status [regexp -line {^trim_code = 134$} $output] $codes [regexp -line {^drift_pct = 0\.0+$} $output]
} -result {0 1 {134 134 134 134 134} 1}

test loopruns-drift-series {the search ends before the temperatures start, and those overlap} -body {
    lassign [bench drift] status output dir
    lassign [span $dir search] s0 s1
    set starts {}
    set ends {}
    foreach label {tm40 t0 t27 t85 t125} {
        lassign [span $dir $label] a b
        lappend starts $a
        lappend ends $b
    }
    list [expr {$s1 <= [tcl::mathfunc::min {*}$starts]}] \
         [expr {[tcl::mathfunc::max {*}$starts] < [tcl::mathfunc::min {*}$ends]}]
} -result {1 1}

test loopruns-drift-temps {each temperature run's deck sets its temperature, last} -body {
    lassign [bench drift] status output dir
    set temps {}
    foreach label {tm40 t0 t27 t85 t125} {
        set lines [split [string trim [slurp [file join $dir $label run.sp]]] \n]
        lappend temps [lindex $lines end-1]
    }
    set temps
} -result {{.temp -40} {.temp 0} {.temp 27} {.temp 85} {.temp 125}}

test loopruns-supply {supply: the search at 1.80 V, then each supply in its deck} -body {
    lassign [bench supply] status output dir
    set vdds {}
    foreach label {search v1p62 v1p80 v1p98} {
        regexp -line {^\.param vdd = (\S+)$} [slurp [file join $dir $label run.sp]] -> v
        lappend vdds $v
    }
    list $status $vdds [regexp -line {^dvdd_pct = } $output]
} -result {0 {1.80 1.62 1.80 1.98} 1}

test loopruns-bracket-fails {a failed run (code 511) fails the bench; code 0 is still measured} -body {
    lassign [bench bracket FAKE_FAIL full] status output dir
    list $status [regexp -line {^f_code0_mhz = 32\.0+$} $output] [regexp -line {^f_full_mhz} $output] \
        [regexp {full: ngspice exited with 1} $output]
} -result {1 1 0 1}

test loopruns-step {step: both runs measured, the step time read from each run's code} -body {
    lassign [bench step] status output dir
    list $status [llength [regexp -all -inline -line {^overshoot_pct = } $output]] \
        [regexp -line {^f_step_typ_mhz = 31\.0+$} $output]
} -result {0 2 1}

test loopruns-search-fails {a failed search fails drift before any temperature runs} -body {
    lassign [bench drift FAKE_FAIL search] status output dir
    list $status [file exists [file join $dir t27]] [regexp {the trim search failed} $output]
} -result {1 0 1}

cleanupTests
