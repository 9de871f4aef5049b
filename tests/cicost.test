# Tests of scripts/cicost.tcl (CI's cost report) on run folders in tests/cases/cicost/: known sums
# with runs side by side and in series, the longest chain first and last, budget and chain
# limits, and logs missing, garbled, cut short or unknown, which must fail and never read as
# zero. Each *.case names its folder tree (tree), the report's arguments (args, relative to
# tests/cases/cicost), lines its output must hold (match, regexps) and, for a failure, fails.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases cicost]
source [file join $here misses.tcl]

proc run_case {name} {
    global root cases
    set f [open [file join $cases $name.case]]
    set lines [split [read $f] \n]
    close $f
    set args {}
    set match {}
    set fails ""
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set rest [string trim [string range $line [string first " " $line] end]]
        switch -- [lindex $line 0] {
            tree  {}
            args  { set args $rest }
            match { lappend match [lindex $rest 0] }
            fails { set fails [lindex $rest 0] }
            default { return "unknown line '$line'" }
        }
    }
    # The kit's includes of a deck are skipped; here the kit is a folder that does not exist.
    set ::env(PDK_ROOT) /nonexistent-kit
    set failed [catch {exec [info nameofexecutable] [file join $root scripts cicost.tcl] {*}$args 2>@1} output]
    foreach m $match {
        if {![regexp -line -- $m $output]} { return "no line matching '$m' in: $output" }
    }
    if {$fails ne ""} {
        if {!$failed} { return "passed where it must fail: $output" }
        if {![regexp -- $fails $output]} { return "failed, but not with '$fails': $output" }
        return ""
    }
    if {$failed} { return "failed: $output" }
    return ""
}

cd $cases
foreach path [lsort [glob [file join $cases *.case]]] {
    set name [file rootname [file tail $path]]
    test cicost-$name "case $name" -body { misses::judge cicost/$name [run_case $name] } -result ok
}

cleanupTests
