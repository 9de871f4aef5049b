# plots.tcl - the datasheet's curves, as ImageMagick vector graphics (MVG), from the whole-loop
# runs of a signoff run.
#
#   tclsh scripts/plots.tcl RUNDIR OUTDIR ?CALDIR?
#
# RUNDIR is the folder that `signoff run signoff/sibtick.toml` (or `signoff sim`) leaves its bench
# runs in (build/signoff/sibtick/spec or build/signoff/sibtick.sim.BENCH/spec), holding
# loop/CORNER/loop.raw and drift/CORNER/LABEL/trimmed.raw (LABEL tm40, t0, t27, t85, t125: the
# drift bench's runs, scripts/loopruns.tcl). Writes OUTDIR/settling.mvg (f_frame from EN,
# typical code, each corner) and OUTDIR/drift.mvg (frequency against temperature at each corner's
# 32 MHz code, as % from 27 C), OUTDIR/supply.mvg (frequency against supply at each corner's
# 32 MHz code, 27 C, as % from 1.80 V; supply/CORNER_temp_27/LABEL/trimmed.raw, LABEL v1p62,
# v1p80, v1p98) and OUTDIR/calerror.mvg (the model's error from 32 MHz after calibration at each
# temperature, every mismatch draw of each corner: cal/CORNER_sample_N/cal_tb.log, the cal bench's
# Icarus output, read by scripts/cal.tcl; under CALDIR in place of RUNDIR when given). Every
# frequency of a transistor run is measured by scripts/freq.tcl, with its lock proof for the drift
# and supply points. `make plots` turns them
# into the PNG files under doc/img (convert mvg:NAME.mvg NAME.png).

source [file join [file dirname [info script]] freq.tcl]
source [file join [file dirname [info script]] cal.tcl]

namespace eval plots {
    variable W 640
    variable H 400
    variable left 70
    variable right 20
    variable top 40
    variable bottom 55
    variable colours {tt #1f4e9c ss_cold #2e8b3d ff_hot #c0392b}
}

proc plots::esc {s} { string map {' \\'} $s }

# Tick values between lo and hi: about n of them, at 1, 2 or 5 times a power of ten.
proc plots::ticks {lo hi n} {
    set raw [expr {($hi - $lo) / double($n)}]
    set p [expr {pow(10, floor(log10($raw)))}]
    foreach m {1 2 5 10} { if {$m * $p >= $raw} { set step [expr {$m * $p}]; break } }
    set out {}
    for {set v [expr {ceil($lo / $step) * $step}]} {$v <= $hi + 1e-9 * $step} {set v [expr {$v + $step}]} {
        lappend out [expr {abs($v) < 1e-12 * $step ? 0.0 : $v}]
    }
    return $out
}

# One chart in ImageMagick's vector-graphics language (MVG).
# series: list of {label colour {x y x y ...} ?dots?} (dots: points without a line); xticks: the x ticks, or {} for round values.
proc plots::chart {title xlabel ylabel xr yr series {xticks {}}} {
    variable W; variable H; variable left; variable right; variable top; variable bottom
    lassign $xr x0 x1
    lassign $yr y0 y1
    set pw [expr {$W - $left - $right}]
    set ph [expr {$H - $top - $bottom}]
    set sx [expr {$pw / double($x1 - $x0)}]
    set sy [expr {$ph / double($y1 - $y0)}]
    set s "viewbox 0 0 $W $H\nfill white\nstroke none\nrectangle 0 0 $W $H\nfont 'DejaVu-Sans'\n"
    # grid and tick labels
    append s "stroke #dddddd\nstroke-width 1\nfill none\n"
    if {$xticks eq ""} { set xticks [ticks $x0 $x1 8] }
    set yticks [ticks $y0 $y1 6]
    foreach v $xticks {
        set x [expr {$left + ($v - $x0) * $sx}]
        append s [format "line %.1f,%d %.1f,%d\n" $x $top $x [expr {$top + $ph}]]
    }
    foreach v $yticks {
        set y [expr {$top + $ph - ($v - $y0) * $sy}]
        append s [format "line %d,%.1f %d,%.1f\n" $left $y [expr {$left + $pw}] $y]
    }
    append s "stroke #000000\n"
    append s "line $left,$top $left,[expr {$top + $ph}]\n"
    append s "line $left,[expr {$top + $ph}] [expr {$left + $pw}],[expr {$top + $ph}]\n"
    append s "stroke none\nfill #000000\nfont-size 11\ntext-anchor middle\n"
    foreach v $xticks {
        set x [expr {$left + ($v - $x0) * $sx}]
        append s [format "text %.1f,%d '%s'\n" $x [expr {$top + $ph + 16}] [format %g $v]]
    }
    append s "text-anchor end\n"
    foreach v $yticks {
        set y [expr {$top + $ph - ($v - $y0) * $sy}]
        append s [format "text %d,%.1f '%s'\n" [expr {$left - 6}] [expr {$y + 4}] [format %g $v]]
    }
    append s "text-anchor middle\nfont-size 15\ntext [expr {$W / 2}],24 '[esc $title]'\n"
    append s "font-size 12\ntext [expr {$left + $pw / 2}],[expr {$H - 14}] '[esc $xlabel]'\n"
    append s "push graphic-context\ntranslate 20,[expr {$top + $ph / 2}]\nrotate -90\ntext 0,0 '[esc $ylabel]'\npop graphic-context\n"
    # series, clipped to the plot area in y
    append s "text-anchor start\nfont-size 11\n"
    set ly [expr {$top + 16}]
    foreach ser $series {
        lassign $ser label colour pts style
        set line {}
        set dots {}
        foreach {x y} $pts {
            set px [expr {$left + ($x - $x0) * $sx}]
            set py [expr {min(max($top + $ph - ($y - $y0) * $sy, $top), $top + $ph)}]
            lappend line [format "%.1f,%.1f" $px $py]
            append dots [format "circle %.1f,%.1f %.1f,%.1f\n" $px $py [expr {$px + 2.5}] $py]
        }
        append s "fill none\nstroke $colour\nstroke-width 2\n"
        if {[llength $line] > 1 && $style ne "dots"} { append s "polyline [join $line { }]\n" }
        append s "stroke none\nfill $colour\n$dots"
        set lx [expr {$left + $pw - 210}]
        append s "fill none\nstroke $colour\nline $lx,[expr {$ly - 4}] [expr {$lx + 24}],[expr {$ly - 4}]\n"
        append s "stroke none\nfill #000000\ntext [expr {$lx + 30}],$ly '[esc $label]'\n"
        incr ly 16
    }
    return $s
}

proc plots::write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc plots::settling {rundir outdir} {
    variable colours
    set series {}
    foreach corner {tt ss_cold ff_hot} {
        set raw [freq::read_raw [file join $rundir loop $corner loop.raw]]
        set r [freq::measure $raw]
        set t_en [dict get $r t_en]
        set pts {}
        foreach fr [dict get $r frames] {
            lassign $fr a b f
            lappend pts [expr {($b - $t_en) * 1e6}] [expr {$f * 1e-6}]
        }
        lappend series [list [format "%s (%.2f MHz)" $corner [dict get $r f_mhz]] [dict get $colours $corner] $pts]
    }
    write [file join $outdir settling.mvg] [chart "Frame frequency from EN, typical code 178" \
        "time from EN (us), at the end of each frame" "f_frame (MHz)" {0 4} {15 50} $series]
}

proc plots::drift {rundir outdir} {
    variable colours
    set series {}
    foreach corner {tt ss_cold ff_hot} {
        set f {}
        foreach t {-40 0 27 85 125} label {tm40 t0 t27 t85 t125} {
            set r [freq::measure [freq::read_raw [file join $rundir drift $corner $label trimmed.raw]]]
            dict set f $t [dict get $r f_mhz]
        }
        set pts {}
        foreach t {-40 0 27 85 125} {
            lappend pts $t [expr {100 * ([dict get $f $t] / [dict get $f 27] - 1)}]
        }
        lappend series [list [format "%s (%.2f MHz at 27 C)" $corner [dict get $f 27]] [dict get $colours $corner] $pts]
    }
    write [file join $outdir drift.mvg] [chart "Frequency against temperature at the 32 MHz code (gen, kdist extracted)" \
        "temperature (C)" "change from 27 C (%)" {-40 125} {-0.8 0.8} $series {-40 0 27 85 125}]
}

proc plots::supply {rundir outdir} {
    variable colours
    set series {}
    foreach corner {tt ss_cold ff_hot} {
        set f {}
        foreach v {1.62 1.80 1.98} label {v1p62 v1p80 v1p98} {
            set r [freq::measure [freq::read_raw [file join $rundir supply ${corner}_temp_27 $label trimmed.raw]]]
            dict set f $v [dict get $r f_mhz]
        }
        set pts {}
        foreach v {1.62 1.80 1.98} {
            lappend pts $v [expr {100 * ([dict get $f $v] / [dict get $f 1.80] - 1)}]
        }
        lappend series [list [format "%s (%.2f MHz at 1.80 V)" $corner [dict get $f 1.80]] [dict get $colours $corner] $pts]
    }
    write [file join $outdir supply.mvg] [chart "Frequency against supply at 27 C, 32 MHz code (gen, kdist extracted)" \
        "VDD (V)" "change from 1.80 V (%)" {1.6 2.0} {-0.25 0.25} $series {1.62 1.7 1.8 1.9 1.98}]
}

# The cal bench's error after calibration at each temperature, one dot a draw and temperature;
# each corner's dots are set a little apart in x.
proc plots::calerror {rundir outdir} {
    variable colours
    set series {}
    set dx {tt -3 ss_cold 0 ff_hot 3}
    foreach corner {tt ss_cold ff_hot} {
        set dirs [glob -nocomplain -directory [file join $rundir cal] -type d ${corner}_sample_*]
        if {![llength $dirs]} { error "no cal runs of $corner under $rundir/cal" }
        set pts {}
        set worst 0.0
        foreach d $dirs {
            set fh [open [file join $d cal_tb.log]]
            set runs [cal::parse [read $fh]]
            close $fh
            foreach t $cal::temps {
                set e [expr {100 * ([dict get $runs cal $t f_mhz] / 32.0 - 1)}]
                if {abs($e) > $worst} { set worst [expr {abs($e)}] }
                lappend pts [expr {$t + [dict get $dx $corner]}] $e
            }
        }
        lappend series [list [format "%s (%d draws, worst %.3f%%)" $corner [llength $dirs] $worst] \
                            [dict get $colours $corner] $pts dots]
    }
    write [file join $outdir calerror.mvg] [chart "Error from 32 MHz after calibration at each temperature (model)" \
        "calibration temperature (C)" "error (%)" {-50 135} {-0.3 0.3} $series {-40 0 27 85 125}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2 && [llength $argv] != 3} {
        puts stderr "usage: tclsh plots.tcl RUNDIR OUTDIR ?CALDIR?"
        exit 1
    }
    lassign $argv rundir outdir caldir
    if {$caldir eq ""} { set caldir $rundir }
    file mkdir $outdir
    if {[catch {plots::settling $rundir $outdir; plots::drift $rundir $outdir
                plots::supply $rundir $outdir; plots::calerror $caldir $outdir} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
