# cicost.tcl - what CI's simulations cost, read from the runs that `signoff run` leaves in its
# folders (build/signoff/CONFIG/): the ngspice CPU time summed over every run, the whole-loop
# transient simulated (us, summed over every run), and the longest chain of whole-loop runs in
# series; with CI's wall time.
#
# A run is a folder holding a deck run.sp; its log run.log must end with the line that
# scripts/ngcpu.tcl prints ("ngspice CPU time: user U s, system S s, from T0 to T1"). A run is a
# whole-loop run when its deck, read through its .include lines (the kit's files under PDK_ROOT
# aside), instantiates sibtick_core; each transient in it (a control line "tran TSTEP TSTOP")
# adds TSTOP to the whole-loop time and one run to its chain, as one ngspice runs its transients
# in series. Runs are in series when their times do not overlap: the runs of a command bench
# (the folders under the one that holds its command.log) are chained by their T0..T1; a deck's
# runs under signoff are each alone. A missing or unreadable log, or a log without its CPU time,
# fails the report: it never counts as zero.
#
#   tclsh scripts/cicost.tcl ?-since EPOCH? ?-budget US? ?-chain N? DIR ...
# prints the figures; exits 1 (after printing what it could) on an unreadable run, on whole-loop
# time over -budget, or on a chain longer than -chain.

namespace eval cicost {}

# SPICE number with an optional scale suffix (t g meg k m u n p f), in base units.
proc cicost::number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $word -> x suffix]} {
        error "'$word' is not a number"
    }
    if {$suffix eq ""} { return [expr {double($x)}] }
    return [expr {$x * [dict get $scale [string tolower $suffix]]}]
}

# The deck's lines, continuation lines (+) joined, its .include files read in place (relative to the including file's folder),
# the kit's files (under PDK_ROOT) left out.
proc cicost::deck_lines {path {depth 0}} {
    if {$depth > 8} { error "$path: .include nested too deep" }
    if {![file readable $path]} { error "no deck $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file normalize $::env(PDK_ROOT)] : ""}]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $path] $inc] }
            set inc [file normalize $inc]
            if {$kit ne "" && [string first $kit/ $inc] == 0} { continue }
            lappend out {*}[deck_lines $inc [expr {$depth + 1}]]
        } elseif {[regexp {^\s*\+(.*)$} $line -> more] && [llength $out]} {
            lset out end "[lindex $out end] $more"
        } else {
            lappend out $line
        }
    }
    return $out
}

# One run: a dict with dir, cpu_s, t0, t1, wl_us (whole-loop transient), wl_runs (its count).
proc cicost::read_run {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} { error "$dir: no run.log" }
    set f [open $log]
    set text [read $f]
    close $f
    set num {([0-9]+(?:\.[0-9]*)?)}
    set lines [regexp -all -inline -line {ngspice CPU time:.*$} $text]
    if {![llength $lines]} { error "$log: no CPU time (the deck's last line, scripts/ngcpu.tcl)" }
    if {[llength $lines] > 1} { error "$log: [llength $lines] CPU-time lines, one expected" }
    if {![regexp "^ngspice CPU time: user $num s, system $num s, from $num to $num\\s*\$" \
              [lindex $lines 0] -> user sys t0 t1]} {
        error "$log: unreadable CPU time '[string trim [lindex $lines 0]]'"
    }
    if {$t1 < $t0} { error "$log: the run ends before it starts" }
    set wl_us 0.0
    set wl_runs 0
    set lines [deck_lines [file join $dir run.sp]]
    if {[llength [lsearch -all -regexp -nocase $lines {^\s*x\S*\s.*\msibtick_core\s*$}]]} {
        foreach line $lines {
            if {[regexp -nocase {^\s*\.?tran\s+(\S+)\s+(\S+)} $line -> step stop]} {
                set wl_us [expr {$wl_us + 1e6 * [number $stop]}]
                incr wl_runs
            }
        }
        if {!$wl_runs} { error "[file join $dir run.sp]: the whole loop with no tran line" }
    }
    return [dict create dir $dir cpu_s [expr {$user + $sys}] t0 $t0 t1 $t1 wl_us $wl_us wl_runs $wl_runs]
}

# Longest chain of whole-loop runs in series among runs that may overlap in time: the largest sum
# of wl_runs over runs whose intervals follow one another.
proc cicost::chain {runs} {
    set runs [lsort -command {apply {{a b} {
        expr {[dict get $a t0] < [dict get $b t0] ? -1 : [dict get $a t0] > [dict get $b t0]}
    }}} $runs]
    set best {}
    set longest 0
    foreach r $runs {
        set before 0
        foreach q $runs b $best {
            if {$b eq ""} { break }
            if {[dict get $q t1] <= [dict get $r t0] && $b > $before} { set before $b }
        }
        set b [expr {$before + [dict get $r wl_runs]}]
        lappend best $b
        if {$b > $longest} { set longest $b }
    }
    return $longest
}

# Every run under the folders; the group of a run is the nearest folder above it (or its own)
# that holds a command.log, else its own folder. Returns {runs groups problems}.
proc cicost::collect {dirs} {
    set runs {}
    set groups {}
    set problems {}
    set todo $dirs
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        if {![file isdirectory $dir]} { lappend problems "$dir: no such folder"; continue }
        foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] { lappend todo $sub }
        if {![file exists [file join $dir run.sp]]} { continue }
        if {[catch {read_run $dir} r]} { lappend problems $r; continue }
        set group $dir
        set up [file dirname $dir]
        if {[file exists [file join $up command.log]]} { set group $up }
        dict lappend groups $group $r
        lappend runs $r
    }
    return [list $runs $groups $problems]
}

proc cicost::main {argv} {
    set since ""
    set budget ""
    set maxchain ""
    set dirs {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -since  { set argv [lassign $argv since] }
            -budget { set argv [lassign $argv budget] }
            -chain  { set argv [lassign $argv maxchain] }
            -*      { error "unknown option $word" }
            default { lappend dirs $word }
        }
    }
    if {![llength $dirs]} { error "usage: cicost.tcl ?-since EPOCH? ?-budget US? ?-chain N? DIR ..." }
    lassign [collect $dirs] runs groups problems
    if {$since ne ""} {
        puts [format "CI wall time: %.1f min" [expr {([clock seconds] - $since) / 60.0}]]
    }
    set cpu 0.0
    set wl 0.0
    set nwl 0
    foreach r $runs {
        set cpu [expr {$cpu + [dict get $r cpu_s]}]
        set wl [expr {$wl + [dict get $r wl_us]}]
        incr nwl [dict get $r wl_runs]
    }
    set longest 0
    set where ""
    dict for {group members} $groups {
        set c [chain $members]
        if {$c > $longest} { set longest $c; set where $group }
    }
    if {![llength $runs] && ![llength $problems]} { error "no ngspice run under [join $dirs {, }]" }
    set short [expr {[llength $problems] ? " (short: unread: [llength $problems])" : ""}]
    puts [format "ngspice CPU time: %.0f s (%.1f h) over %d runs%s" $cpu [expr {$cpu / 3600.0}] [llength $runs] $short]
    puts [format "whole-loop transient: %.1f us in %d whole-loop runs%s" $wl $nwl $short]
    puts "longest chain of whole-loop runs in series: $longest ($where)$short"
    if {[llength $problems]} {
        foreach p $problems { puts "  unread: $p" }
        error "unread: [llength $problems], so the sums above are short"
    }
    set over {}
    if {$budget ne "" && $wl > $budget + 1e-6} { lappend over [format "whole-loop transient %.1f us is over its budget of %s us" $wl $budget] }
    if {$maxchain ne "" && $longest > $maxchain} { lappend over "a chain of $longest whole-loop runs in series, more than $maxchain" }
    if {[llength $over]} { error [join $over "; "] }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cicost::main $argv} message]} {
        puts "cicost.tcl: $message"
        exit 1
    }
}
