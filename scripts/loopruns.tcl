# loopruns.tcl - the whole-loop command benches (bracket, step, drift, supply): their runs side by
# side.
#
# Each run is one of the plain decks in benches/ (bracket.sp, step.sp, trim_search.sp,
# trimmed.sp), wrapped in a deck of its own in $SIGNOFF_DIR/LABEL/run.sp: the corner's models and
# conditions ($SIGNOFF_HEADER), the cells as signoff netlists them ($SIGNOFF_NETLIST), CLK_OUT's
# load cell from the kit's sky130_fd_sc_hd netlist (signoff netlists only the listed cells), the
# bench's deck, then the run's own code, code2, vdd and temperature, which come last and so win.
# The runs of each stage start side by side, one ngspice thread each (signoff's start-up file sets
# num_threads=1), and the script waits for all of them:
#   bracket  code 0 and code 511 side by side; f_code0_mhz, f_full_mhz (scripts/freq.tcl)
#   step     178 -> 210 and 448 -> 480 side by side; f_step_typ_mhz, f_step_high_mhz and
#            overshoot_pct, one a run (freq.tcl -step, which reads the step time from the run's
#            code vector: the deck's tcode is its one source)
#   drift    the trim search (benches/trim_search.sp: code 177 at 27 C and the corner's supply,
#            scripts/trim.tcl), then the code found at -40, 0, 27, 85, 125 C side by side;
#            scripts/drift.tcl's figures
#   supply   the trim search at 1.80 V and the corner's temperature, then 1.62, 1.80, 1.98 V side
#            by side; drift.tcl's figures
# So no bench runs more than two whole-loop runs in series. A run fails on ngspice's exit status,
# an error or abort in its log, or a raw file that is missing or unreadable; the script then
# prints what the other runs gave and exits 1. SIBTICK_JOBS=N holds at most N runs at a time on a
# shared machine (default: every run of a stage at once).
#
#   tclsh scripts/loopruns.tcl BENCH        (in a command bench, from the project's root)

set here [file dirname [file normalize [info script]]]
source [file join $here trim.tcl]
source [file join $here drift.tcl]

namespace eval loopruns {
    variable root [file dirname $::here]
    variable running {}      ;# label -> channel
    variable status {}       ;# label -> "" (passed) or the reason it failed
    variable queue {}
    variable started {}      ;# label -> clock milliseconds at its start
    # The trim search: the typical code, run long enough that its last 8 output cycles have
    # settled at every corner (design notes, "Run time and CI").
    variable search_code 177
    # The decks end with `shell tclsh $ROOT/scripts/ngcpu.tcl` (CI's cost report), as signoff's
    # own runs do: ROOT is the project's root.
    if {![info exists ::env(ROOT)]} { set ::env(ROOT) $root }
}

proc loopruns::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a command bench of signoff"
    }
    return $::env($name)
}

# CLK_OUT's load, sky130_fd_sc_hd__clkbuf_4, copied from the kit's cell netlist.
proc loopruns::load_cell {dir} {
    set kit [file join [env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $kit]
    set text [read $f]
    close $f
    if {![regexp -nocase {\n(\.subckt sky130_fd_sc_hd__clkbuf_4 .*?\n\.ends[^\n]*)} $text -> cell]} {
        error "no sky130_fd_sc_hd__clkbuf_4 in $kit"
    }
    set path [file join $dir load.spice]
    set f [open $path w]
    puts $f "* CLK_OUT's load cell, from the kit's sky130_fd_sc_hd netlist\n$cell"
    close $f
    return $path
}

# Writes LABEL/run.sp: params is a dict of .param values (code, code2, vdd), temp "" or degrees C.
proc loopruns::deck {bench label deck params temp} {
    variable root
    set dir [file join [env SIGNOFF_DIR] $label]
    file mkdir $dir
    file delete -force {*}[glob -nocomplain -directory $dir *.raw] [file join $dir run.log]
    set lines [list "* $bench $label: one whole-loop run at [env SIGNOFF_CORNER] (scripts/loopruns.tcl)" \
                   ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
                   ".include [file join [env SIGNOFF_DIR] load.spice]" \
                   ".include [file join $root benches $deck]"]
    dict for {k v} $params { lappend lines ".param $k = $v" }
    if {$temp ne ""} { lappend lines ".temp $temp" }
    lappend lines .end
    set f [open [file join $dir run.sp] w]
    puts $f [join $lines \n]
    close $f
}

# Starts one run; its channel reads what the shell prints after ngspice: its exit status.
proc loopruns::start {label} {
    variable running
    variable started
    set dir [file join [env SIGNOFF_DIR] $label]
    set ch [open |[list sh -c {cd "$1" && ngspice -b run.sp >run.log 2>&1; echo "exit $?"} sh $dir] r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list loopruns::finished $label $ch]
    dict set running $label $ch
    dict set started $label [clock milliseconds]
}

proc loopruns::finished {label ch} {
    variable running
    variable status
    variable queue
    variable started
    append ::loopruns::out($label) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    dict unset running $label
    set dir [file join [env SIGNOFF_DIR] $label]
    set log [file join $dir run.log]
    set why ""
    if {![regexp {exit (\d+)} $::loopruns::out($label) -> code]} {
        set why "ngspice did not finish"
    } elseif {$code != 0} {
        set why "ngspice exited with $code"
    } elseif {![file readable $log]} {
        set why "no log"
    } else {
        set f [open $log]
        set text [read $f]
        close $f
        if {[regexp -line {^\s*(Error|ERROR)\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*} $text what]} {
            set why "ngspice: [string trim $what]"
        } elseif {![llength [glob -nocomplain -directory $dir *.raw]]} {
            set why "no raw file written"
        }
    }
    set wall [expr {([clock milliseconds] - [dict get $started $label]) / 1000.0}]
    dict set status $label $why
    puts stderr [format "loopruns: %s %s after %.0f s%s" $label [expr {$why eq "" ? "done" : "FAILED"}] \
                     $wall [expr {$why eq "" ? "" : ": $why"}]]
    if {[llength $queue]} {
        set queue [lassign $queue next]
        start $next
    }
    if {![dict size $running]} { set ::loopruns::all_done 1 }
}

# Runs the labelled decks side by side (SIBTICK_JOBS at a time); returns the labels that failed.
proc loopruns::run_all {labels} {
    variable queue
    variable status
    set jobs [llength $labels]
    if {[info exists ::env(SIBTICK_JOBS)] && $::env(SIBTICK_JOBS) ne ""} {
        set jobs $::env(SIBTICK_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} { error "SIBTICK_JOBS '$jobs' is not a count" }
    }
    set queue [lrange $labels $jobs end]
    foreach label [lrange $labels 0 [expr {$jobs - 1}]] { start $label }
    vwait ::loopruns::all_done
    set bad {}
    foreach label $labels {
        if {[dict get $status $label] ne ""} { lappend bad "$label: [dict get $status $label]" }
    }
    return $bad
}

proc loopruns::raw {label name} {
    return [file join [env SIGNOFF_DIR] $label $name]
}

# Runs a figure script's main in this interpreter; returns "" or why it failed.
proc loopruns::figures {script args} {
    if {[catch {${script}::main $args} message]} { return "$script: $message" }
    return ""
}

# The trim search: one short run at the typical code; returns the code for 32 MHz.
proc loopruns::search {bench params temp} {
    variable search_code
    deck $bench search trim_search.sp [dict merge [dict create code $search_code code2 $search_code] $params] $temp
    set bad [run_all search]
    if {[llength $bad]} { error "the trim search failed: [join $bad {; }]" }
    set r [trim::search [freq::read_raw [raw search trim_search.raw]] -code $search_code]
    if {[dict get $r exact] < -0.5 || [dict get $r exact] > 511.5} {
        puts stderr [format "loopruns: 32 MHz needs code %.1f at this corner; clamped at %d" \
                         [dict get $r exact] [dict get $r code]]
    }
    puts [format "f_search_mhz = %.6f" [dict get $r f_mhz]]
    puts [format "trim_code = %d" [dict get $r code]]
    puts stderr "loopruns: $bench: the 32 MHz code of this corner is [dict get $r code]"
    return [dict get $r code]
}

proc loopruns::main {argv} {
    if {[llength $argv] != 1} { error "usage: loopruns.tcl bracket|step|drift|supply" }
    set bench [lindex $argv 0]
    file mkdir [env SIGNOFF_DIR]
    load_cell [env SIGNOFF_DIR]
    set bad {}
    switch -- $bench {
        bracket {
            deck bracket code0 bracket.sp {code 0 code2 0} ""
            deck bracket full bracket.sp {code 511 code2 511} ""
            set bad [run_all {code0 full}]
            foreach {label name} {code0 f_code0_mhz full f_full_mhz} {
                set why [figures freq -name $name [raw $label bracket.raw]]
                if {$why ne ""} { lappend bad "$label: $why" }
            }
        }
        step {
            deck step typ step.sp {code 178 code2 210} ""
            deck step high step.sp {code 448 code2 480} ""
            set bad [run_all {typ high}]
            foreach {label name} {typ f_step_typ_mhz high f_step_high_mhz} {
                set why [figures freq -name $name -step [raw $label step.raw]]
                if {$why ne ""} { lappend bad "$label: $why" }
            }
        }
        drift {
            set code [search drift {} 27]
            set args {}
            foreach {label t} {tm40 -40 t0 0 t27 27 t85 85 t125 125} {
                deck drift $label trimmed.sp [dict create code $code code2 $code] $t
                lappend args $label=[raw $label trimmed.raw]
            }
            set bad [run_all {tm40 t0 t27 t85 t125}]
            if {![llength $bad]} {
                set why [figures drift -name drift_pct -ref t27 {*}$args]
                if {$why ne ""} { lappend bad $why }
            }
        }
        supply {
            set code [search supply {vdd 1.80} ""]
            set args {}
            foreach {label v} {v1p62 1.62 v1p80 1.80 v1p98 1.98} {
                deck supply $label trimmed.sp [dict create code $code code2 $code vdd $v] ""
                lappend args $label=[raw $label trimmed.raw]
            }
            set bad [run_all {v1p62 v1p80 v1p98}]
            if {![llength $bad]} {
                set why [figures drift -name dvdd_pct -ref v1p80 {*}$args]
                if {$why ne ""} { lappend bad $why }
            }
        }
        default { error "no whole-loop command bench '$bench'" }
    }
    if {[llength $bad]} { error [join $bad "\n"] }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loopruns::main $argv} message]} {
        puts stderr "loopruns.tcl: $message"
        exit 1
    }
}
