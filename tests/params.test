# Tests of the parameter file's writer (scripts/params.tcl, params::write) on deck outputs in
# tests/cases/params/, through the script's command line (-write) as on its procedure: known
# values give known.txt exactly (its arithmetic is in known.out's comment); outputs cut short,
# garbled, with a value that is not a number or without a temperature's line must fail and write
# no file; the corner header's seed and temperature (params::header_facts).
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [makeDirectory params_out]
set cases [file join $here cases params]
source [file join $root scripts params.tcl]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc write_case {name} {
    global root work cases
    set out [file join $work $name.txt]
    file delete -force $out
    set failed [catch {exec [info nameofexecutable] [file join $root scripts params.tcl] -write \
                           [file join $cases $name.out] $out tt 7 known.out, a case 2>@1} output]
    return [list $failed $output $out]
}

test params-known "known deck output -> the exact parameter file" -body {
    lassign [write_case known] failed output out
    if {$failed} { return "failed: $output" }
    expr {[slurp $out] eq [slurp [file join $cases known.txt]] ? "ok" : "differs from known.txt"}
} -result ok

test params-proc "params::write gives the same file as the command line" -body {
    set out [file join $work proc.txt]
    params::write [slurp [file join $cases known.out]] $out tt 7 "known.out, a case"
    expr {[slurp $out] eq [slurp [file join $cases known.txt]] ? "ok" : "differs from known.txt"}
} -result ok

foreach {name pattern} {
    truncated {no final 'done'}
    garbled   {'3S' is not a number}
    nan       {'nan' is not a number}
    no_temp   {no 'vco' line at 85 C}
} {
    test params-$name "deck output $name.out must fail" -body {
        lassign [write_case $name] failed output out
        if {!$failed} { return "passed where it must fail: $output" }
        if {![regexp -- $pattern $output]} { return "failed, but not with '$pattern': $output" }
        if {[file exists $out]} { return "failed, yet wrote $out" }
        return ""
    } -result ""
}

test params-missing "a missing deck output fails" -body {
    set failed [catch {exec [info nameofexecutable] [file join $root scripts params.tcl] -write \
                           [file join $cases nofile.out] [file join $work none.txt] tt 0 x 2>@1} output]
    expr {$failed && [regexp {params.tcl: .*nofile.out} $output] ? "ok" : "failed $failed: $output"}
} -result ok

test params-header-mm "a header with mismatch on gives its seed and its temperature" -body {
    params::header_facts [file join $cases header_mm.spice]
} -result {85 2}

test params-header-nom "a header without mismatch gives seed 0; a temperature off the list gives 27" -body {
    params::header_facts [file join $cases header_nom.spice]
} -result {27 0}

cleanupTests
