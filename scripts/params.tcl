# params.tcl - the real-number model's parameter file (model/sibtick_model.sv) from one ngspice run
# of block benches at the corner and mismatch sample of a command bench.
#
# The run: $SIGNOFF_DIR/params/run.sp sources one deck a part (part_NAME.sp: the corner's models
# and conditions $SIGNOFF_HEADER, the cells as signoff netlists them $SIGNOFF_NETLIST, CLK_OUT's
# load cell from the kit's sky130_fd_sc_hd netlist, then benches/params_NAME.sp), one after the
# other in one ngspice process (one thread). Each part appends its lines to params.out, and run.sp
# ends it with "done". The parts, and what each figure is taken from, are in benches/params.sp.
# tfull, the temperature of the parts that run at one temperature only, is the header's .temp
# (the corner's own) when it is one of -40, 0, 27, 85, 125 C, else 27 C. The seed is the header's
# .option seed when its mismatch switch (MC_MM_SWITCH) is on, else 0.
#
# params::make DIR      runs the deck in DIR/params and writes DIR/params.txt; returns its path
#                       (prints nothing: the command line prints the figures of params::figures)
# params::parse TEXT    the deck's output as a dict (lines starting with # are skipped); fails on a
#                       missing, cut or garbled output
# params::write TEXT PATH CORNER SEED SOURCE
#                       writes the parameter file from the deck's output TEXT (no ngspice)
#
#   tclsh scripts/params.tcl        (in a command bench, from the project's root)
#   tclsh scripts/params.tcl -write OUT PARAMS CORNER SEED SOURCE...   (the writer alone)

# CLK_OUT's load cell comes from the whole-loop benches' script (loopruns::load_cell).
# Sourced at the global level, whether this file is sourced from a procedure or not.
if {![namespace exists ::loopruns]} {
    uplevel #0 [list source [file join [file dirname [file normalize [info script]]] loopruns.tcl]]
}

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable temps {-40 0 27 85 125}
    variable parts {bias c0 win int intdc vco}
    # The decks end with `shell tclsh $ROOT/scripts/ngcpu.tcl` (CI's cost report)
    if {![info exists ::env(ROOT)]} { set ::env(ROOT) $root }
}

proc params::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a command bench of signoff"
    }
    return $::env($name)
}

proc params::num {x what} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "deck output: $what '$x' is not a number"
    }
    return [expr {double($x)}]
}

# The deck's output as a dict: bias, c0ends, vco, intdc (TEMP -> list), c0, clamp, int, win
# (TFULL and its list). Fails unless every line is whole and the last is "done".
proc params::parse {text} {
    variable temps
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend lines $line }
    }
    if {![llength $lines] || [lindex $lines end] ne "done"} {
        error "deck output: no final 'done' (the run was cut short)"
    }
    set d [dict create bias {} c0ends {} vco {} intdc {}]
    set counts {bias 5 c0ends 4 intdc 3 c0 13 clamp 4 int 5 win 7}
    foreach line [lrange $lines 0 end-1] {
        set f [regexp -all -inline {\S+} $line]
        set key [lindex $f 0]
        if {$key eq "vco"} {
            if {[llength $f] < 3} { error "deck output: short line '$line'" }
            set n [lindex $f 2]
            if {![string is integer -strict $n] || $n < 2 || [llength $f] != 3 + 2 * $n} {
                error "deck output: garbled VCO line '$line'"
            }
        } elseif {[dict exists $counts $key]} {
            if {[llength $f] != [dict get $counts $key]} { error "deck output: garbled line '$line'" }
        } else {
            error "deck output: unknown line '$line'"
        }
        set t [num [lindex $f 1] "temperature of '$key'"]
        set vals {}
        foreach x [lrange $f [expr {$key eq "vco" ? 3 : 2}] end] { lappend vals [num $x "a value of '$key'"] }
        switch -- $key {
            bias - c0ends - vco - intdc {
                set t [format %g $t]
                if {[dict exists $d $key $t]} { error "deck output: two '$key' lines at $t C" }
                dict set d $key $t $vals
            }
            default {
                if {[dict exists $d $key]} { error "deck output: two '$key' lines" }
                dict set d $key [list [format %g $t] $vals]
            }
        }
    }
    foreach key {c0 clamp int win} {
        if {![dict exists $d $key]} { error "deck output: no '$key' line" }
    }
    set tfull [lindex [dict get $d c0] 0]
    foreach key {clamp int win} {
        if {[lindex [dict get $d $key] 0] ne $tfull} { error "deck output: '$key' not at tfull $tfull C" }
    }
    foreach t $temps {
        set t [format %g $t]
        foreach key {bias vco intdc} {
            if {![dict exists $d $key $t]} { error "deck output: no '$key' line at $t C" }
        }
        if {$t ne $tfull && ![dict exists $d c0ends $t]} { error "deck output: no 'c0ends' line at $t C" }
    }
    return $d
}

proc params::g {x} { return [format %.7g $x] }

# The parameter file from the deck's output (format: model/sibtick_model.sv).
proc params::write {text path corner seed source} {
    variable temps
    set d [parse $text]
    lassign [dict get $d c0] tfull cvals
    set c0full [lindex $cvals 0]
    set dfull [lrange $cvals 1 9]
    set span_full [expr {[lindex $cvals 10] - $c0full}]
    lassign [lindex [dict get $d int] 1] csci eta vpre
    lassign [lindex [dict get $d clamp] 1] ca cb
    set vmin [expr {min($ca, $cb)}]
    set vmax [expr {max($ca, $cb)}]
    lassign [lindex [dict get $d win] 1] win wpa wpb vca vcb
    if {abs($vca - $vcb) < 1e-3} { error "deck output: the window's two runs end less than 1 mV apart" }
    # the window's slope (ps/V) against the dump level less V_C at the end, and that level at tfull
    set kwin [expr {($wpb - $wpa) / ($vca - $vcb)}]
    lassign [dict get $d bias $tfull] irf icf r0f
    set lvfull [expr {($icf - $irf) * $r0f * 1e-3}]
    if {$span_full <= 0} { error "deck output: C(511) not above C(0) at $tfull C" }
    if {$vpre < $vmin || $vpre > $vmax} { error "deck output: preset $vpre V outside the clamps $vmin..$vmax V" }
    set out [list "# Sibtick loop model parameters (model/sibtick_model.sv), written by scripts/params.tcl" \
                 "# from one ngspice run of benches/params_*.sp (benches/params.sp says what each is taken from)" \
                 "# V_os: the OTA's DC offset at each temperature; eta, C_S/C_INT, preset and clamps at $tfull C;" \
                 "# t_win: $tfull C's, moved at the others by [format %.4g [expr {$kwin * 1e-3}]] ps/mV of (I_C - I_R) R0 against $tfull C's" \
                 "# the C0 increments at the other temperatures scaled by their C(511) - C(0)" \
                 "sibtick_params 1" "corner $corner" "seed $seed" "source $source"]
    foreach t $temps {
        set t [format %g $t]
        lassign [dict get $d bias $t] ir ic r0
        set wt [expr {$win + $kwin * (($ic - $ir) * $r0 * 1e-3 - $lvfull)}]
        # the loop locks where C_S (V_R - V_C - vosdc) is zero: V_os = -vosdc
        set vos [expr {0.0 - [lindex [dict get $d intdc $t] 0]}]
        lappend out "t $t [g $ir] [g $ic] [g $r0] [g $vos] [g $wt]"
    }
    foreach t $temps {
        set t [format %g $t]
        if {$t eq $tfull} {
            set row [concat [list $c0full] $dfull]
        } else {
            lassign [dict get $d c0ends $t] c0 c511
            set s [expr {($c511 - $c0) / $span_full}]
            set row [list $c0]
            foreach di $dfull { lappend row [expr {$di * $s}] }
        }
        set fields {}
        foreach x $row { lappend fields [g $x] }
        lappend out "c $t [join $fields]"
    }
    foreach t $temps {
        set t [format %g $t]
        set pts [dict get $d vco $t]
        set fields {}
        set last -1e9
        foreach {v f} $pts {
            if {$v <= $last} { error "deck output: VCO points at $t C not in ascending VCTRL" }
            set last $v
            lappend fields [g $v] [g $f]
        }
        lappend out "v $t [expr {[llength $pts] / 2}] [join $fields]"
    }
    lappend out "int [g $csci] [g $eta] [g $vpre] [g $vmin] [g $vmax]" end
    set f [open $path w]
    puts $f [join $out \n]
    close $f
    return $path
}

# Header facts: {temp seed} from the .temp and .option seed lines and the mismatch switch.
proc params::header_facts {header} {
    variable temps
    set f [open $header]
    set text [read $f]
    close $f
    set tfull 27
    if {[regexp -line -nocase {^\s*\.temp\s+(\S+)} $text -> t] && [string is double -strict $t]} {
        foreach c $temps { if {$c == $t} { set tfull $c } }
    }
    set seed 0
    if {[regexp -line -nocase {^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\y} $text]} {
        if {![regexp -line -nocase {^\s*\.option\s+seed\s*=\s*(\d+)} $text -> seed]} {
            error "$header: mismatch on but no seed"
        }
    }
    return [list $tfull $seed]
}

proc params::make {dir} {
    variable root
    variable parts
    variable temps
    set run [file join $dir params]
    file mkdir $run
    file delete -force [file join $run params.out] [file join $run run.log]
    set header [env SIGNOFF_HEADER]
    set corner [env SIGNOFF_CORNER]
    lassign [header_facts $header] tfull seed
    set load [::loopruns::load_cell $run]
    foreach p $parts {
        set f [open [file join $run part_$p.sp] w]
        puts $f [join [list "* params $p at $corner (scripts/params.tcl)" ".include $header" \
                           ".include [env SIGNOFF_NETLIST]" ".include $load" \
                           ".include [file join $root benches params_$p.sp]" .end] \n]
        close $f
    }
    set lines [list "* params: block runs for the model's parameters at $corner, seed $seed (scripts/params.tcl)" \
                   ".control" "set num_threads=1" "set ptemps = ( $temps )" "set tfull = $tfull"]
    foreach p $parts { lappend lines "source part_$p.sp" }
    lappend lines {echo "done" >> params.out} {shell tclsh $ROOT/scripts/ngcpu.tcl} .endc .end
    set f [open [file join $run run.sp] w]
    puts $f [join $lines \n]
    close $f
    set status [catch {exec sh -c {cd "$1" && ngspice -b run.sp >run.log 2>&1} sh $run} message]
    set log ""
    catch {set f [open [file join $run run.log]]; set log [read $f]; close $f}
    if {$status} { error "ngspice failed in $run: $message" }
    if {[regexp -line {^\s*(Error|ERROR)\b.*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*} $log what]} {
        error "ngspice in $run: [string trim $what]"
    }
    set out [file join $run params.out]
    if {![file readable $out]} { error "no deck output $out" }
    set f [open $out]
    set text [read $f]
    close $f
    set source "benches/params_*.sp, corner $corner, seed $seed, [clock format [clock seconds] -format %Y-%m-%d]"
    return [write $text [file join $dir params.txt] $corner $seed $source]
}

# Prints the figures of the run at tfull: I_R, I_C, R0, V_os, t_win and the lock equation's
# f_out at CODE, 2 / (C0 (I_R R0 + V_os) / I_C - t_win), as the model's f_lock_mhz computes it.
proc params::figures {d code} {
    lassign [dict get $d c0] tfull cvals
    lassign [dict get $d bias $tfull] ir ic r0
    set vos [expr {0.0 - [lindex [dict get $d intdc $tfull] 0]}]
    set win [lindex [dict get $d win] 1 0]
    lassign [lindex [dict get $d win] 1] - wpa wpb vca vcb
    set kwin [expr {($wpb - $wpa) / ($vca - $vcb)}]
    set c [lindex $cvals 0]
    for {set i 0} {$i < 9} {incr i} {
        if {($code >> $i) & 1} { set c [expr {$c + [lindex $cvals [expr {$i + 1}]]}] }
    }
    set tx [expr {$c * 1e-15 * ($ir * $r0 * 1e-3 + $vos * 1e-3) / ($ic * 1e-6) - $win * 1e-12}]
    puts [format "f_lock_%d_mhz = %.6f" $code [expr {2.0 / $tx * 1e-6}]]
    puts [format "c0_%d_ff = %.3f" $code $c]
    puts [format "ic_over_ir = %.6f" [expr {$ic / $ir}]]
    puts [format "vr_v = %.6f" [expr {$ir * $r0 * 1e-3}]]
    puts [format "vos_mv = %.4f" $vos]
    puts [format "win_ps = %.2f" $win]
    puts [format "win_slope_ps_mv = %.3f" [expr {$kwin * 1e-3}]]
    puts [format "eta = %.4f" [lindex [dict get $d int] 1 1]]
    puts [format "vpre_v = %.4f" [lindex [dict get $d int] 1 2]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "-write"} {
            if {[llength $argv] < 6} { error "usage: params.tcl -write OUT PARAMS CORNER SEED SOURCE..." }
            lassign $argv - outfile path corner seed
            set f [open $outfile]
            set text [read $f]
            close $f
            params::write $text $path $corner $seed [join [lrange $argv 5 end]]
        } else {
            set path [params::make [params::env SIGNOFF_DIR]]
            set f [open [file join [params::env SIGNOFF_DIR] params params.out]]
            params::figures [params::parse [read $f]] 178
            close $f
            puts stderr "params.tcl: wrote $path"
        }
    } message]} {
        puts stderr "params.tcl: $message"
        exit 1
    }
}
