# freq.tcl - frequency, settling, lock proof and step overshoot of one whole-loop run.
#
# Reads an ngspice raw file (binary or ASCII, one real transient plot) holding the vectors that
# the whole-loop decks write: v(clk) CLK_OUT, v(ch) PHI_CH, v(int) PHI_INT, v(vc) V_C, v(vr) V_R,
# v(vctrl) VCTRL, v(en) EN and v(vsup) the supply. Definitions (Sibtick architecture, "Benches and
# figures"):
#   edges     CLK_OUT rising crossings of VDD/2, linearly interpolated;
#   f_frame   4 output cycles from the last CLK_OUT edge at or before each PHI_CH rise: one frame
#             of 8 CK64 periods, from the end of one transfer phase to the end of the next, over
#             which VCTRL holds;
#   final     frequency over the last 32 output cycles;
#   cycles    the shortest and longest single CLK_OUT period (rising edge to rising edge) among
#             those 32, as % of their average period (1 / final): the ring runs slower while I_C
#             charges C0, so the four cycles of a frame follow a fixed pattern;
#   lock      the last 8 f_frame agree within 0.05% (max - min against final), |V_C - V_R| at
#             mid-INT is at most 2 mV over the last 32 cycles, and VCTRL stays at least 0.1 V
#             inside its clamps there. Without lock no frequency figure is printed: the script
#             fails.
#   settle    from EN's 50% crossing to the end of the last f_frame outside +-0.2% of final;
#   overshoot after a code step at time T: the largest excursion of f_frame beyond the mean of the
#             last 4 frames, as % of the step (that mean less the f_frame of the last frame that
#             ends before T; 4 frames at least must come before T, and 8 after it).
#             On the command line T is read from the run itself: the step deck writes the code on
#             the CODE pins as the vector code, and T is where it crosses halfway from its first
#             value to its last (it must step once, by a code or more), so the deck's step time is
#             its only source.
#
# Command line (prints "name = value" lines, exits 1 with a reason on stderr on any failure):
#   tclsh freq.tcl ?-name f_mhz? ?-settle? ?-verr? ?-cycles? ?-step? ?-clamps {LO HI}? FILE.raw
# (-cycles prints cycle_short_pct and cycle_long_pct)
# As a library: source it and call freq::measure (-step T) and freq::step_time.

namespace eval freq {
    variable lock_spread 5e-4   ;# last 8 f_frame: (max - min) / final
    variable lock_verr   2e-3   ;# V
    variable clamp_room  0.1    ;# V inside each clamp
    variable settle_band 2e-3   ;# +-0.2% of final
    variable final_cycles 32
    variable frame_cycles 4
}

# ---------------------------------------------------------------- raw file

# Returns a dict: vars (list of names in file order), points, and one list of values per name.
proc freq::read_raw {path} {
    if {![file isfile $path]} { error "no raw file $path" }
    set f [open $path rb]
    set header {}
    set names {}
    set nvars -1
    set npoints -1
    set format ""
    set flags ""
    while {[gets $f line] >= 0} {
        if {[regexp {^(Binary|Values):\s*$} $line -> format]} { break }
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> nvars]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> npoints]} { continue }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} { continue }
        if {[regexp {^(Title|Date|Command|Plotname|Option):} $line]} { continue }
        if {$line eq "Variables:"} {
            if {$nvars < 1} { close $f; error "$path: Variables before No. Variables" }
            for {set i 0} {$i < $nvars} {incr i} {
                if {[gets $f vline] < 0} { close $f; error "$path: header ends inside Variables" }
                if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $vline -> idx name type] || $idx != $i} {
                    close $f; error "$path: unreadable variable line '$vline'"
                }
                lappend names [string tolower $name]
            }
            continue
        }
        close $f
        error "$path: unparsed header line '$line'"
    }
    if {$format eq ""} { close $f; error "$path: no Binary: or Values: section" }
    if {$nvars < 2 || $npoints < 1 || [llength $names] != $nvars} {
        close $f; error "$path: header lacks variables or points"
    }
    if {[string trim $flags] ne "real"} { close $f; error "$path: flags '$flags': only real plots are read" }
    if {[lindex $names 0] ne "time"} { close $f; error "$path: the first vector is [lindex $names 0], not time" }
    set columns [lrepeat $nvars {}]
    if {$format eq "Binary"} {
        set want [expr {8 * $nvars * $npoints}]
        set bytes [read $f]
        close $f
        if {[string length $bytes] < $want} {
            error "$path: truncated: [string length $bytes] bytes of data, $want expected"
        }
        if {[string length $bytes] > $want} {
            error "$path: [expr {[string length $bytes] - $want}] bytes after the last point (a second plot?)"
        }
        binary scan $bytes q* values
        set k 0
        for {set p 0} {$p < $npoints} {incr p} {
            for {set i 0} {$i < $nvars} {incr i} {
                lset columns $i end+1 [lindex $values $k]
                incr k
            }
        }
    } else {
        set text [read $f]
        close $f
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != ($nvars + 1) * $npoints} {
            error "$path: truncated or garbled: [llength $words] words of data, [expr {($nvars + 1) * $npoints}] expected"
        }
        set k 0
        for {set p 0} {$p < $npoints} {incr p} {
            if {[lindex $words $k] != $p} { error "$path: point [lindex $words $k] where $p was expected" }
            incr k
            for {set i 0} {$i < $nvars} {incr i} {
                set v [lindex $words $k]
                if {![string is double -strict $v]} { error "$path: '$v' is not a number" }
                lset columns $i end+1 $v
                incr k
            }
        }
    }
    set t [lindex $columns 0]
    for {set p 1} {$p < $npoints} {incr p} {
        if {!([lindex $t $p] > [lindex $t [expr {$p - 1}]])} {
            error "$path: time does not increase at point $p"
        }
    }
    set raw [dict create vars $names points $npoints]
    foreach name $names column $columns { dict set raw data $name $column }
    return $raw
}

proc freq::vector {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw data $name]} {
        error "the raw file has no vector $name (it has [join [dict get $raw vars] {, }])"
    }
    return [dict get $raw data $name]
}

# ---------------------------------------------------------------- waveform helpers

# Times at which v crosses the threshold (a list, or one value a point) in direction rise or fall.
proc freq::crossings {t v threshold dir} {
    set out {}
    set n [llength $t]
    set scalar [expr {[llength $threshold] == 1}]
    for {set i 1} {$i < $n} {incr i} {
        set th0 [expr {$scalar ? $threshold : [lindex $threshold [expr {$i - 1}]]}]
        set th1 [expr {$scalar ? $threshold : [lindex $threshold $i]}]
        set a [expr {[lindex $v [expr {$i - 1}]] - $th0}]
        set b [expr {[lindex $v $i] - $th1}]
        if {($dir eq "rise" && $a < 0 && $b >= 0) || ($dir eq "fall" && $a > 0 && $b <= 0)} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            lappend out [expr {$t0 + ($t1 - $t0) * $a / ($a - $b)}]
        }
    }
    return $out
}

# Linear interpolation of v at time x.
proc freq::at {t v x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t $hi]} { return [lindex $v $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]
    set v1 [lindex $v $hi]
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

proc freq::mean {values} {
    set s 0.0
    foreach x $values { set s [expr {$s + $x}] }
    return [expr {$s / [llength $values]}]
}

# First index i with list(i) >= x, or -1.
proc freq::first_at_or_after {sorted x} {
    set i 0
    foreach y $sorted {
        if {$y >= $x} { return $i }
        incr i
    }
    return -1
}

# Last index i with list(i) <= x, or -1.
proc freq::last_at_or_before {sorted x} {
    set found -1
    set i 0
    foreach y $sorted {
        if {$y > $x} { break }
        set found $i
        incr i
    }
    return $found
}

# ---------------------------------------------------------------- the measurement

# Options: -step T (overshoot of a code step at T), -clamps {LO HI} (VCTRL clamp levels, V).
# Returns a dict with f_mhz, settle_us, verr_mv, cycle_short_pct, cycle_long_pct, frames
# ({t_start t_end f} ...), lock_spread,
# vctrl_min, vctrl_max, t_en (EN's rise, s) and, with -step, overshoot_pct. Fails, naming the
# reason, without lock.
proc freq::measure {raw args} {
    variable lock_spread
    variable lock_verr
    variable clamp_room
    variable settle_band
    variable final_cycles
    variable frame_cycles
    set opt [dict merge {-step {} -clamps {}} $args]
    set t [vector $raw time]
    set clk [vector $raw v(clk)]
    set ch [vector $raw v(ch)]
    set int [vector $raw v(int)]
    set vc [vector $raw v(vc)]
    set vr [vector $raw v(vr)]
    set vctrl [vector $raw v(vctrl)]
    set en [vector $raw v(en)]
    set vsup [vector $raw v(vsup)]
    set half {}
    foreach x $vsup { lappend half [expr {$x / 2.0}] }

    set edges [crossings $t $clk $half rise]
    set en_up [crossings $t $en $half rise]
    if {[llength $en_up] != 1} { error "EN rises [llength $en_up] times, once expected" }
    set t_en [lindex $en_up 0]
    set keep {}
    foreach e $edges { if {$e > $t_en} { lappend keep $e } }
    set edges $keep
    if {[llength $edges] < $final_cycles + 1} {
        error "only [llength $edges] CLK_OUT edges after EN: the clock does not run"
    }
    set n [llength $edges]
    set t_final0 [lindex $edges [expr {$n - 1 - $final_cycles}]]
    set t_final1 [lindex $edges end]
    set f_final [expr {$final_cycles / ($t_final1 - $t_final0)}]
    # Single periods of the final window against their average.
    set periods {}
    set prev $t_final0
    foreach e [lrange $edges [expr {$n - $final_cycles}] end] {
        lappend periods [expr {$e - $prev}]
        set prev $e
    }
    set t_avg [expr {1.0 / $f_final}]
    set cycle_short [expr {100 * ([tcl::mathfunc::min {*}$periods] / $t_avg - 1.0)}]
    set cycle_long [expr {100 * ([tcl::mathfunc::max {*}$periods] / $t_avg - 1.0)}]

    # Frames: 4 output cycles from the last edge at or before each PHI_CH rise.
    set frames {}
    foreach p [crossings $t $ch $half rise] {
        if {$p < $t_en} { continue }
        set i [last_at_or_before $edges $p]
        if {$i < 0 || $i + $frame_cycles >= $n} { continue }
        set a [lindex $edges $i]
        set b [lindex $edges [expr {$i + $frame_cycles}]]
        lappend frames [list $a $b [expr {$frame_cycles / ($b - $a)}]]
    }
    set nf [llength $frames]
    set need [expr {$final_cycles / $frame_cycles}]
    if {$nf < $need + 1} { error "only $nf frames after EN: PHI_CH does not run" }

    # Lock proof 1: the last 8 frames agree.
    set last {}
    foreach fr [lrange $frames end-[expr {$need - 1}] end] { lappend last [lindex $fr 2] }
    set lo [tcl::mathfunc::min {*}$last]
    set hi [tcl::mathfunc::max {*}$last]
    set spread [expr {($hi - $lo) / $f_final}]
    if {$spread > $lock_spread} {
        error [format "no lock: the last %d frames spread %.3f%% (limit %.3f%%)" $need \
                   [expr {100 * $spread}] [expr {100 * $lock_spread}]]
    }
    # Lock proof 2: |V_C - V_R| at mid-INT within the final window.
    set rises [crossings $t $int $half rise]
    set falls [crossings $t $int $half fall]
    set verr 0.0
    set samples 0
    foreach r $rises {
        if {$r < $t_final0} { continue }
        set j [first_at_or_after $falls $r]
        if {$j < 0} { continue }
        set fl [lindex $falls $j]
        if {$fl > $t_final1} { continue }
        set mid [expr {($r + $fl) / 2.0}]
        set d [expr {[at $t $vc $mid] - [at $t $vr $mid]}]
        if {abs($d) > abs($verr)} { set verr $d }
        incr samples
    }
    if {$samples < $need - 1} {
        error "only $samples INT phases in the last $final_cycles cycles"
    }
    if {abs($verr) > $lock_verr} {
        error [format "no lock: |V_C - V_R| reaches %.3f mV at mid-INT (limit %.1f mV)" \
                   [expr {1e3 * abs($verr)}] [expr {1e3 * $lock_verr}]]
    }
    # Lock proof 3: VCTRL inside its clamps.
    set i0 [first_at_or_after $t $t_final0]
    set window [lrange $vctrl $i0 end]
    set vmin [tcl::mathfunc::min {*}$window]
    set vmax [tcl::mathfunc::max {*}$window]
    if {$vmin < 0.1} { error [format "no lock: VCTRL falls to %.3f V" $vmin] }
    if {[llength [dict get $opt -clamps]] == 2} {
        lassign [dict get $opt -clamps] clo chi
        if {$vmin < $clo + $clamp_room || $vmax > $chi - $clamp_room} {
            error [format "no lock: VCTRL %.3f..%.3f V is not %.1f V inside its clamps %.3f..%.3f V" \
                       $vmin $vmax $clamp_room $clo $chi]
        }
    } elseif {[llength [dict get $opt -clamps]] != 0} {
        error "-clamps takes two levels"
    }

    # Settling: end of the last frame outside the band.
    set t_settle [lindex $frames 0 1]
    foreach fr $frames {
        if {abs([lindex $fr 2] / $f_final - 1.0) > $settle_band} { set t_settle [lindex $fr 1] }
    }
    set result [dict create f_mhz [expr {$f_final * 1e-6}] settle_us [expr {($t_settle - $t_en) * 1e6}] \
                    verr_mv [expr {1e3 * abs($verr)}] cycle_short_pct $cycle_short \
                    cycle_long_pct $cycle_long frames $frames lock_spread $spread \
                    vctrl_min $vmin vctrl_max $vmax t_en $t_en]

    # Step overshoot.
    set ts [dict get $opt -step]
    if {$ts ne ""} {
        set before {}
        set after {}
        foreach fr $frames {
            if {[lindex $fr 1] <= $ts} { lappend before [lindex $fr 2] }
            if {[lindex $fr 0] >= $ts} { lappend after [lindex $fr 2] }
        }
        if {[llength $before] < 4 || [llength $after] < 8} {
            error "the step at $ts s leaves [llength $before] frames before and [llength $after] after"
        }
        # The frame just before the step: an early step (the design review, DR11) comes while the
        # loop still creeps toward its first lock, so a mean over earlier frames would shrink or
        # swell the step.
        set f0 [lindex $before end]
        set f1 [mean [lrange $after end-3 end]]
        set size [expr {$f1 - $f0}]
        if {abs($size) < 1e-3 * $f1} {
            error [format "the step moved the frequency by %.4f%% only" [expr {100 * $size / $f1}]]
        }
        set peak 0.0
        foreach f $after {
            set beyond [expr {($f - $f1) / $size}]
            if {$beyond > $peak} { set peak $beyond }
        }
        dict set result overshoot_pct [expr {100 * $peak}]
        dict set result step_pct [expr {100 * $size / $f0}]
    }
    return $result
}

# The time at which the run's code (vector code, or v(code)) steps: its one crossing halfway from its first
# value to its last. Fails if the code moves by less than one code or crosses more than once.
proc freq::step_time {raw} {
    set t [vector $raw time]
    # ngspice writes a vector computed from voltages with no unit as plain "code"
    set code [vector $raw [expr {[dict exists $raw data code] ? "code" : "v(code)"}]]
    set c0 [lindex $code 0]
    set c1 [lindex $code end]
    if {abs($c1 - $c0) < 0.5} {
        error [format "the code does not step (%.3f to %.3f)" $c0 $c1]
    }
    set mid [expr {($c0 + $c1) / 2.0}]
    set up [crossings $t $code $mid rise]
    set down [crossings $t $code $mid fall]
    set all [concat $up $down]
    if {[llength $all] != 1} { error "the code crosses halfway [llength $all] times, once expected" }
    return [lindex $all 0]
}

# ---------------------------------------------------------------- command line

proc freq::main {argv} {
    set name f_mhz
    set opts {}
    set print {}
    set step 0
    while {[llength $argv] > 1} {
        set argv [lassign $argv word]
        switch -- $word {
            -name   { set argv [lassign $argv name] }
            -settle { lappend print settle_us }
            -verr   { lappend print verr_mv }
            -cycles { lappend print cycle_short_pct cycle_long_pct }
            -step   { set step 1; lappend print overshoot_pct }
            -clamps { set argv [lassign $argv cl]; dict set opts -clamps $cl }
            default { error "unknown option $word" }
        }
    }
    if {[llength $argv] != 1} { error "usage: freq.tcl ?options? FILE.raw" }
    set raw [read_raw [lindex $argv 0]]
    if {$step} { dict set opts -step [step_time $raw] }
    set r [measure $raw {*}$opts]
    puts [format "%s = %.6f" $name [dict get $r f_mhz]]
    foreach key $print { puts [format "%s = %.6g" $key [dict get $r $key]] }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {freq::main $argv} message]} {
        puts stderr "freq.tcl: $message"
        exit 1
    }
}
