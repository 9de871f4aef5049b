# rawgen.tcl - writes synthetic whole-loop raw files from the case descriptions in
# tests/cases/freq/, for the tests of scripts/freq.tcl and scripts/drift.tcl. Test code only.
#
# The waveforms follow the phase logic's timing: after EN rises, CK64 rising edges advance a
# state s = 0..7; CLK_OUT = s[0] rises at the start of s = 1, 3, 5, 7; PHI_CH is high for s = 2..5;
# PHI_INT from the start of s = 6 to the middle of s = 7. A frame's frequency holds from its s = 1
# edge to the next frame's, so the frequency over 4 output cycles from the last CLK_OUT edge at or
# before each PHI_CH rise is exactly the frame's, and a case can state its answer exactly.
#
# Case lines (one command a line, # comments):
#   en T                    EN rises at T seconds (default 100e-9)
#   segment N F             N frames at F MHz
#   ring N F0 F1 G          N frames of a first-order sampled loop of gain G stepping F0 -> F1:
#                           f_k = F1 + (F0 - F1)(1 - G)^(k+1), k = 0..N-1
#   alternate N F D         N frames alternating F(1+D) and F(1-D)
#   verr K V                V_C - V_R = V volts in frame K (counted from 0; default 0)
#   vctrl V                 VCTRL level (default 0.9 V)
#   vsup V                  supply (default 1.8 V)
#   codestep T C0 C1        a vector code (the code on the CODE pins, named as ngspice writes it):
#                           C0, then C1 from T on (a 100 ps edge); without this line there is none
#   invert                  CLK_OUT inverted (its rising edges move to the start of s = 0, 2, 4, 6)
#   duty D                  CLK_OUT high for D of its period (default 0.5)
#   cycles A B C D          the four CLK_OUT cycles of each frame (from s = 1, 3, 5, 7) last A, B,
#                           C, D times the frame's mean cycle (their mean must be 1, so the frame's
#                           frequency is unchanged; default 1 1 1 1)
#   format ascii|binary     (default binary)
#   truncate N              cut the last N bytes off the file
#   garble                  (ascii) the first data value of point 3 becomes "0.45e-x"
#   missing                 no file is written (a run that died before its write)
#   args ...                options for the script under test
#   expect NAME VALUE TOL   the script must print NAME within TOL of VALUE
#   fails PATTERN           the script must fail with a message matching PATTERN (a regexp)
#   runs LABEL=CASE ...     (drift cases) the raw files of other cases, labelled
# The file name is the case's name.

namespace eval rawgen {}

proc rawgen::parse {path} {
    set case [dict create en 100e-9 frames {} verr {} vctrl 0.9 vsup 1.8 invert 0 duty 0.5 cycles {1 1 1 1} \
                  format binary truncate 0 args {} expect {} fails {} runs {} codestep {} garble 0 missing 0]
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set rest [lrange $words 1 end]
        switch -- [lindex $words 0] {
            en       { dict set case en [lindex $rest 0] }
            segment  {
                lassign $rest n fmhz
                for {set k 0} {$k < $n} {incr k} { dict lappend case frames $fmhz }
            }
            ring     {
                lassign $rest n f0 f1 g
                for {set k 0} {$k < $n} {incr k} {
                    dict lappend case frames [expr {$f1 + ($f0 - $f1) * pow(1.0 - $g, $k + 1)}]
                }
            }
            alternate {
                lassign $rest n fmhz d
                for {set k 0} {$k < $n} {incr k} {
                    dict lappend case frames [expr {$fmhz * (1.0 + ($k % 2 ? -$d : $d))}]
                }
            }
            verr     { dict set case verr [lindex $rest 0] [lindex $rest 1] }
            vctrl    { dict set case vctrl [lindex $rest 0] }
            vsup     { dict set case vsup [lindex $rest 0] }
            codestep { dict set case codestep $rest }
            invert   { dict set case invert 1 }
            duty     { dict set case duty [lindex $rest 0] }
            cycles   {
                if {[llength $rest] != 4 || abs(([tcl::mathop::+ {*}$rest]) / 4.0 - 1.0) > 1e-12} {
                    error "$path: cycles takes four factors whose mean is 1"
                }
                dict set case cycles $rest
            }
            format   { dict set case format [lindex $rest 0] }
            truncate { dict set case truncate [lindex $rest 0] }
            garble   { dict set case garble 1 }
            missing  { dict set case missing 1 }
            args     { dict set case args [lrange $line 1 end] }
            expect   { dict lappend case expect $rest }
            fails    { dict set case fails [string trim [string range $line 5 end]] }
            runs     { dict set case runs $rest }
            default  { error "$path: unknown line '$line'" }
        }
    }
    return $case
}

# Points of a piecewise-linear logic signal: transitions is a sorted list of {time level}.
proc rawgen::pwl {transitions t} {
    set v 0.0
    set edge 20e-12
    foreach tr $transitions {
        lassign $tr at level
        if {$t < $at} { break }
        if {$t < $at + $edge} {
            return [expr {$v + ($level - $v) * ($t - $at) / $edge}]
        }
        set v $level
    }
    return $v
}

proc rawgen::write {case path} {
    if {[dict get $case missing]} { file delete -force $path; return }
    set en [dict get $case en]
    set vsup [dict get $case vsup]
    set frames [dict get $case frames]
    if {![llength $frames]} { error "a case without frames" }
    # CK64 rising edges: the first at en + T0; frame k's period holds from its s = 1 edge.
    set edges {}
    set states {}
    set t $en
    set s 0
    set k 0
    set ck_T [expr {0.5e-6 / [lindex $frames 0]}]
    set nframes [llength $frames]
    set tail -1
    set cycles [expr {[dict exists $case cycles] ? [dict get $case cycles] : {1 1 1 1}}]
    while {$tail != 0} {
        # the CK64 period that starts in state s belongs to output cycle ((s - 1) mod 8) / 2
        set t [expr {$t + $ck_T * [lindex $cycles [expr {(($s + 7) % 8) / 2}]]}]
        set s [expr {($s + 1) % 8}]
        lappend edges $t
        lappend states $s
        if {$tail > 0} {
            incr tail -1
        } elseif {$s == 1 && $k == $nframes} {
            set tail 2   ;# two more edges, so that this closing edge has its period
        } elseif {$s == 1} {
            set ck_T [expr {0.5e-6 / [lindex $frames $k]}]
            incr k
        }
    }
    # Transitions of each signal.
    set clk {}
    set ch {}
    set int {}
    set times [list 0.0 $en [expr {$en + 20e-12}]]
    set duty [dict get $case duty]
    set inv [dict get $case invert]
    set n [llength $edges]
    for {set i 0} {$i < $n - 1} {incr i} {
        set e [lindex $edges $i]
        set s [lindex $states $i]
        set T [expr {[lindex $edges [expr {$i + 1}]] - $e}]
        set odd [expr {$s % 2}]
        if {$odd != $inv} {
            lappend clk [list $e $vsup] [list [expr {$e + 2 * $T * $duty}] 0.0]
        }
        if {$s == 2} { lappend ch [list $e $vsup] }
        if {$s == 6} { lappend ch [list $e 0.0]; lappend int [list $e $vsup] }
        if {$s == 7} { lappend int [list [expr {$e + $T / 2}] 0.0] }
        foreach x [list $e [expr {$e + $T / 2}]] { lappend times $x [expr {$x + 20e-12}] }
    }
    foreach tr $clk { lappend times [lindex $tr 0] [expr {[lindex $tr 0] + 20e-12}] }
    set times [lsort -real -unique $times]
    # V_C - V_R by frame: frame k runs from its s = 1 edge.
    set frame_start {}
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $states $i] == 1} { lappend frame_start [lindex $edges $i] }
    }
    set verr [dict get $case verr]
    set en_tr [list [list $en $vsup]]
    set cols {time v(clk) v(ch) v(int) v(vc) v(vr) v(vctrl) v(en) v(vsup)}
    set codestep [dict get $case codestep]
    if {[llength $codestep]} {
        lassign $codestep t_code c0 c1
        lappend cols code
        lappend times $t_code [expr {$t_code + 100e-12}]
        set times [lsort -real -unique $times]
    }
    set rows {}
    foreach x $times {
        set kk -1
        foreach fs $frame_start { if {$x >= $fs} { incr kk } }
        set d [expr {[dict exists $verr $kk] ? [dict get $verr $kk] : 0.0}]
        set row [list $x [pwl $clk $x] [pwl $ch $x] [pwl $int $x] [expr {0.45 + $d}] 0.45 \
                     [dict get $case vctrl] [pwl $en_tr $x] $vsup]
        if {[llength $codestep]} {
            set c [expr {$x <= $t_code ? $c0 : ($x >= $t_code + 100e-12 ? $c1 : $c0 + ($c1 - $c0) * ($x - $t_code) / 100e-12)}]
            lappend row $c
        }
        lappend rows $row
    }
    set f [open $path wb]
    puts -nonewline $f "Title: synthetic whole-loop run\nDate: none\nPlotname: Transient Analysis\n"
    puts -nonewline $f "Flags: real\nNo. Variables: [llength $cols]\nNo. Points: [llength $rows]\nVariables:\n"
    set i 0
    foreach c $cols { puts -nonewline $f "\t$i\t$c\t[expr {$i ? {voltage} : {time}}]\n"; incr i }
    if {[dict get $case format] eq "ascii"} {
        puts -nonewline $f "Values:\n"
        set p 0
        foreach r $rows {
            puts -nonewline $f " $p"
            set first 1
            foreach v $r {
                if {$p == 3 && $first && [dict get $case garble]} {
                    puts -nonewline $f "\t0.45e-x\n"
                } else {
                    puts -nonewline $f [format "\t%.15e\n" $v]
                }
                set first 0
            }
            puts -nonewline $f "\n"
            incr p
        }
    } else {
        puts -nonewline $f "Binary:\n"
        foreach r $rows { puts -nonewline $f [binary format q* $r] }
    }
    close $f
    set cut [dict get $case truncate]
    if {$cut > 0} {
        set f [open $path rb]
        set data [read $f]
        close $f
        set f [open $path wb]
        puts -nonewline $f [string range $data 0 end-$cut]
        close $f
    }
}
