# Tests of scripts/merge.tcl (the drawn cells' parallel units folded for simulation) on the
# netlists in tests/cases/merge/: identical MOS units fold into one device with m and mult, their
# junction geometry the group's mean; devices that differ in a node, the node order or a size stay
# apart; capacitors and resistors (parallel ones too) pass; the .subckt takes the schematic's name and port order; a
# port that differs, or a device that already carries m, fails.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases merge]
set work [file normalize [makeDirectory merge_work [temporaryDirectory]]]

proc merge {extracted schematic} {
    global root cases work
    set out [file join $work out.spice]
    file delete -force $out
    set status [catch {exec [info nameofexecutable] [file join $root scripts merge.tcl] \
        [file join $cases $extracted] [file join $cases $schematic] $out 2>@1} output]
    set text ""
    if {[file exists $out]} { set fh [open $out]; set text [read $fh]; close $fh }
    return [list $status $output $text]
}
proc line_of {text name} {
    foreach line [split $text \n] { if {[lindex $line 0] eq $name} { return $line } }
    return ""
}

test merge-count {ten devices fold into seven} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output
    list $status $output
} -result {0 {cell: 10 devices folded into 7}}

test merge-mirror {three identical units: m = mult = 3, as and ps their mean} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output text
    line_of $text X0
} -result {X0 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 as=386.86 pd=4.58 ps=4.58 w=2 l=8 m=3 mult=3}

test merge-apart {a unit on other nodes and one of another length stay single} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output text
    list [line_of $text X3] [line_of $text X4]
} -result {{X3 OUT IN a VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=2} {X4 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=4}}

test merge-dummies {two dummies (one on a continuation line) fold} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output text
    line_of $text X5
} -result {X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=8 m=2 mult=2}

test merge-passives {resistors, in series or in parallel, and the capacitor pass unchanged} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output text
    list [line_of $text X7] [line_of $text X8] [line_of $text X9] [line_of $text C0]
} -result {{X7 OUT b VSS sky130_fd_pr__res_high_po_0p69 l=18.7} {X8 b VSS VSS sky130_fd_pr__res_high_po_0p69 l=18.7} {X9 b VSS VSS sky130_fd_pr__res_high_po_0p69 l=18.7} {C0 a OUT 1.5e-16}}

test merge-ports {the .subckt in the schematic's port order} -body {
    lassign [merge cell.extracted.spice cell.schematic.spice] status output text
    regexp -line -inline {^\.subckt.*$} $text
} -result {{.subckt cell IN OUT VDD VSS}}

test merge-ports-differ {a port missing from the extraction fails} -body {
    lassign [merge cell.extracted.spice ports.schematic.spice] status output text
    list $status [string match "*ports differ*" $output] $text
} -result {1 1 {}}

test merge-multiplied {a device that already carries m fails} -body {
    lassign [merge multiplied.extracted.spice cell.schematic.spice] status output text
    list $status [string match "*already carries m*" $output] $text
} -result {1 1 {}}

cleanupTests
