# Runs the calibration logic (rtl/sibtick_cal.sv) through the kit's stock OpenROAD flow
# (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk), then times the final design at the
# slow and at the fast corner, each in its own OpenSTA session with that corner's Liberty alone,
# the routed parasitics (6_final.spef) and flow/constraint.sdc (5% derate). Prints
#   route_violations = N   detailed route DRC violations of the final route (5_route_drc.rpt)
#   setup_slack_ns = X     the least of the two corners' worst setup slack
#   hold_slack_ns = Y      the least of the two corners' worst hold slack
# and exits non-zero if the flow fails or a report is missing or unparsed.
# Run from the project root:  tclsh flow/flow.tcl
# Writes under $SIGNOFF_DIR when set, else build/flow. NUM_CORES (default 2) goes to the flow.

namespace eval flow {
    variable design sibtick_cal
    # The corners' Liberty in the kit, the same as flow/config.mk gives the flow.
    variable libs {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc flow::slurp {path} {
    if {![file isfile $path]} { error "$path: missing" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Detailed route DRC violations in the router's report: one "violation type:" entry each. The
# router writes the file empty when there is none; text without any entry is garbled.
proc flow::route_violations {path} {
    set text [slurp $path]
    set n [regexp -all -line {^\s*violation type:} $text]
    if {$n == 0 && [string trim $text] ne ""} {
        error "$path: no violation entries in a non-empty report"
    }
    return $n
}

# Worst setup and hold slack of one corner's timing report, as {setup X hold Y} in ns. The report
# holds one "worst slack max" and one "worst slack min" line (OpenSTA's report_worst_slack) and
# ends with "end of report".
proc flow::corner_slacks {path} {
    set text [slurp $path]
    if {![regexp -line {^end of report$} $text]} { error "$path: truncated (no end line)" }
    set out {}
    foreach {kind key} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
        if {[llength $lines] != 2} { error "$path: expected one 'worst slack $kind' line" }
        set v [lindex $lines 1]
        if {![string is double -strict $v] || [string match -nocase *inf* $v] || [string match -nocase *nan* $v]} {
            error "$path: worst slack $kind is not a number: $v"
        }
        # OpenSTA's slack of no path at all is a huge number: nothing was timed.
        if {abs($v) >= 1e6} { error "$path: worst slack $kind $v: no constrained path" }
        dict set out $key $v
    }
    return $out
}

# The least setup and hold slack over the corners' reports: {setup X hold Y}.
proc flow::least_slacks {paths} {
    if {[llength $paths] == 0} { error "no corner reports" }
    set least {}
    foreach p $paths {
        dict for {key v} [corner_slacks $p] {
            if {![dict exists $least $key] || $v < [dict get $least $key]} { dict set least $key $v }
        }
    }
    return $least
}

# One corner's OpenSTA session script: that corner's Liberty alone, the final netlist, the SDC,
# the routed parasitics, propagated clocks.
proc flow::sta_script {lib results sdc} {
    variable design
    return [join [list \
        [list read_liberty $lib] \
        [list read_verilog [file join $results 6_final.v]] \
        [list link_design $design] \
        [list read_sdc $sdc] \
        [list read_spef [file join $results 6_final.spef]] \
        {set_propagated_clock [all_clocks]} \
        {report_checks -path_delay max -digits 4} \
        {report_checks -path_delay min -digits 4} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4} \
        {puts "cells [llength [get_cells *]]"} \
        {puts "end of report"}] \n]\n
}

proc flow::fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

proc flow::main {} {
    variable design
    variable libs
    foreach v {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($v)]} { fail "$v is not set" }
    }
    set root [pwd]
    if {![file isfile [file join $root flow config.mk]]} { fail "run from the project root" }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    set cores 2
    if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} { set cores $::env(NUM_CORES) }
    # A fresh run: the flow's own folders go first, so make rebuilds every step.
    foreach d {logs objects reports results} { file delete -force [file join $work $d] }
    file mkdir $work
    set ::env(TMPDIR) /tmp

    set log [file join $work flow.log]
    set t0 [clock seconds]
    set cmd [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]
    if {[catch {exec {*}$cmd >& $log} msg]} {
        catch {puts stderr [exec tail -n 30 $log]}
        fail "the flow failed ($msg); log: $log"
    }
    set minutes [expr {([clock seconds] - $t0) / 60.0}]

    set sub [file join sky130hd $design base]
    set results [file join $work results $sub]
    set reports [file join $work reports $sub]
    if {[catch {route_violations [file join $reports 5_route_drc.rpt]} drc]} { fail $drc }

    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set sdc [file join $root flow constraint.sdc]
    set rpts {}
    foreach {corner lib} $libs {
        set script [file join $work sta_$corner.tcl]
        set rpt [file join $work sta_$corner.rpt]
        set f [open $script w]
        puts -nonewline $f [sta_script [file join $kit $lib] $results $sdc]
        close $f
        if {[catch {exec sta -no_init -no_splash -exit $script >& $rpt} msg]} {
            catch {puts stderr [exec tail -n 20 $rpt]}
            fail "timing at $corner failed ($msg); report: $rpt"
        }
        lappend rpts $rpt
    }
    if {[catch {least_slacks $rpts} least]} { fail $least }
    set cells unknown
    regexp -line {^cells (\d+)$} [slurp [lindex $rpts 0]] -> cells
    puts [format "flow: %s, %s cells in the final netlist, %.1f min of flow on %s cores" \
        $design $cells $minutes $cores]
    puts "route_violations = $drc"
    puts "setup_slack_ns = [dict get $least setup]"
    puts "hold_slack_ns = [dict get $least hold]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main
}
