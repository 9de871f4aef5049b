# trim.tcl - the C0 code that puts one corner's locked loop at 32 MHz, from one short whole-loop
# run at a known code (the trim search of the drift and supply benches).
#
# C0's law: C(code) = du * (kc0 + code), with kc0 = C(0)/du = 507 from the c0 bench at tt. The
# loop locks at f = 2 (I_C/I_R) / (R0 C0), so a run at code c_run that locks at f gives
#     code = (kc0 + c_run) * f / 32 MHz - kc0,
# rounded to the nearest code and clamped to 0..511 (a clamped code is said on stderr). One code
# moves f by about 1/684 = 0.15%.
#
# f is the mean frequency over the last 8 CLK_OUT cycles (rising crossings of VDD/2; two frames)
# of the run. The loop must have settled there: the frequencies over the first and the last 4 of
# those cycles must agree within 0.05% (a third of a code), or the search fails rather than
# return a code from a loop still moving. A raw file that is missing, truncated or garbled fails
# (freq.tcl's reader). The window is short so that the run can be: at the slow corner the last 16
# cycles of a 1.6 us run are not settled yet (design notes, "Run time and CI").
#
# Command line (prints "f_search_mhz = value" and "trim_code = N"; exits 1 with a reason on
# stderr on any failure):
#   tclsh trim.tcl ?-code 177? ?-kc0 507? ?-target 32e6? FILE.raw
# As a library: source it and call trim::search.

source [file join [file dirname [info script]] freq.tcl]

namespace eval trim {
    variable cycles 8         ;# output cycles measured at the end of the run
    variable settled 5e-4     ;# the two halves of the window agree within this
}

# The code that gives f_target, from a run at code_run that locked at f (same unit as f_target).
# Returns {code exact}: the rounded, clamped code and the unrounded one.
proc trim::code_for {f code_run kc0 f_target} {
    if {!($f > 0) || !($f_target > 0)} { error "frequencies must be positive" }
    set exact [expr {($kc0 + $code_run) * double($f) / $f_target - $kc0}]
    set code [expr {int(floor($exact + 0.5))}]
    if {$code < 0} { set code 0 }
    if {$code > 511} { set code 511 }
    return [list $code $exact]
}

# Options: -code (the run's code, 177), -kc0 (507), -target (32e6 Hz). Returns a dict with
# f_mhz (last 8 cycles), code, exact (unrounded), halves_pct (the settling check).
proc trim::search {raw args} {
    variable cycles
    variable settled
    set opt [dict merge {-code 177 -kc0 507 -target 32e6} $args]
    set t [freq::vector $raw time]
    set clk [freq::vector $raw v(clk)]
    set en [freq::vector $raw v(en)]
    set vsup [freq::vector $raw v(vsup)]
    set half {}
    foreach x $vsup { lappend half [expr {$x / 2.0}] }
    set en_up [freq::crossings $t $en $half rise]
    if {[llength $en_up] != 1} { error "EN rises [llength $en_up] times, once expected" }
    set edges {}
    foreach e [freq::crossings $t $clk $half rise] {
        if {$e > [lindex $en_up 0]} { lappend edges $e }
    }
    if {[llength $edges] < $cycles + 1} {
        error "only [llength $edges] CLK_OUT edges after EN: [expr {$cycles + 1}] needed"
    }
    set e0 [lindex $edges end-$cycles]
    set em [lindex $edges end-[expr {$cycles / 2}]]
    set e1 [lindex $edges end]
    set f [expr {$cycles / ($e1 - $e0)}]
    set f_a [expr {($cycles / 2) / ($em - $e0)}]
    set f_b [expr {($cycles / 2) / ($e1 - $em)}]
    set halves [expr {abs($f_b / $f_a - 1.0)}]
    if {$halves > $settled} {
        error [format "not settled: the last %d cycles' halves differ by %.3f%% (limit %.3f%%)" \
                   $cycles [expr {100 * $halves}] [expr {100 * $settled}]]
    }
    lassign [code_for $f [dict get $opt -code] [dict get $opt -kc0] [dict get $opt -target]] code exact
    return [dict create f_mhz [expr {$f * 1e-6}] code $code exact $exact halves_pct [expr {100 * $halves}]]
}

proc trim::main {argv} {
    set opts {}
    while {[llength $argv] > 1} {
        set argv [lassign $argv word value]
        switch -- $word {
            -code - -kc0 - -target {
                if {![string is double -strict $value]} { error "$word takes a number, not '$value'" }
                dict set opts $word $value
            }
            default { error "unknown option $word" }
        }
    }
    if {[llength $argv] != 1} { error "usage: trim.tcl ?-code N? ?-kc0 K? ?-target F? FILE.raw" }
    set r [search [freq::read_raw [lindex $argv 0]] {*}$opts]
    if {[dict get $r exact] < -0.5 || [dict get $r exact] > 511.5} {
        puts stderr [format "trim.tcl: 32 MHz needs code %.1f; clamped at %d" [dict get $r exact] [dict get $r code]]
    }
    puts [format "f_search_mhz = %.6f" [dict get $r f_mhz]]
    puts [format "trim_code = %d" [dict get $r code]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim.tcl: $message"
        exit 1
    }
}
