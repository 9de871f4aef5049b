# agree.tcl - the agree command bench: the model's locked frequency against the transistors' at
# the typical code (178) and the corner, no mismatch.
#
# Side by side, one ngspice thread each:
#   - one whole-loop transistor run at code 178 at the corner (benches/trimmed.sp through
#     scripts/loopruns.tcl's deck, as the drift bench runs it): f_tran_mhz by scripts/freq.tcl,
#     with its proof of lock;
#   - the block runs of the corner (benches/params.sp through scripts/params.tcl): the parameter
#     file $SIGNOFF_DIR/params.txt.
# Then the model in Icarus (benches/agree_tb.sv) at code 178 and the corner's temperature:
# f_model_mhz, measured on its CLK_OUT long after lock, and f_lock_mhz, the lock equation.
#   df_pct = |f_model / f_tran - 1| * 100
# A failed run, a raw file without lock, or a model log that is missing, garbled or cut fails the
# bench (exit 1) and prints no df_pct.
#
#   tclsh scripts/agree.tcl                        (a command bench of signoff)
#   tclsh scripts/agree.tcl -log FILE -ftran F     (the figure from a model log and a transistor
#                                                   frequency alone: the tests)

set here [file dirname [file normalize [info script]]]
source [file join $here loopruns.tcl]

namespace eval agree {
    variable code 178
}

# The model bench's line: returns a dict with code, temp_c, f_mhz, f_lock_mhz.
proc agree::parse {text} {
    set found ""
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "agree_tb done"} { set done 1; continue }
        if {![regexp {^agree\s+(.*)$} $line -> rest]} { continue }
        if {$found ne ""} { error "two 'agree' lines" }
        set found [dict create]
        foreach word $rest {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} { error "unreadable field '$word' in: $line" }
            if {![string is double -strict $value]} { error "$key is not a number in: $line" }
            dict set found $key $value
        }
    }
    if {!$done} { error "the model bench did not reach its end (no 'agree_tb done')" }
    if {$found eq ""} { error "no 'agree' line" }
    foreach key {code temp_c f_mhz f_lock_mhz} {
        if {![dict exists $found $key]} { error "no $key in the 'agree' line" }
    }
    return $found
}

proc agree::df {f_model f_tran} {
    if {![string is double -strict $f_tran] || $f_tran <= 0} { error "transistor frequency '$f_tran' is not above zero" }
    if {$f_model <= 0} { error "model frequency $f_model is not above zero" }
    return [expr {100.0 * abs($f_model / $f_tran - 1.0)}]
}

proc agree::print {model f_tran} {
    set d [df [dict get $model f_mhz] $f_tran]
    puts [format "f_model_mhz = %.6f" [dict get $model f_mhz]]
    puts [format "f_lock_mhz = %.6f" [dict get $model f_lock_mhz]]
    puts [format "f_tran_mhz = %.6f" $f_tran]
    puts [format "df_pct = %.5f" $d]
}

proc agree::icarus {dir params temp} {
    variable code
    set root [file dirname $::here]
    set vvp [file join $dir agree_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp -s agree_tb [file join $root benches agree_tb.sv] \
                    [file join $root model sibtick_model.sv] 2>@1} msg]} {
        error "iverilog: $msg"
    }
    set log [file join $dir agree_tb.log]
    set status [catch {exec vvp -n $vvp +PARAMS=$params +CODE=$code +TEMP=$temp >$log 2>@1} msg]
    set f [open $log]
    set text [read $f]
    close $f
    if {$status} { error "vvp failed: [string range $text end-600 end] $msg" }
    return $text
}

proc agree::main {argv} {
    variable code
    if {[lindex $argv 0] eq "-log"} {
        if {[llength $argv] != 4 || [lindex $argv 2] ne "-ftran"} { error "usage: agree.tcl -log FILE -ftran F" }
        set f [open [lindex $argv 1]]
        set text [read $f]
        close $f
        print [parse $text] [lindex $argv 3]
        return
    }
    if {[llength $argv]} { error "usage: agree.tcl \[-log FILE -ftran F\]" }
    source [file join $::here params.tcl]
    set dir [loopruns::env SIGNOFF_DIR]
    set temp [loopruns::env SIGNOFF_TEMP]
    file mkdir $dir
    loopruns::load_cell $dir
    # the transistor run starts first and runs while the block runs make the parameter file
    loopruns::deck agree loop trimmed.sp [dict create code $code code2 $code] ""
    loopruns::start loop
    set params_error ""
    if {[catch {params::make $dir} params]} { set params_error $params }
    if {[dict size $loopruns::running]} { vwait ::loopruns::all_done }
    set why [dict get $loopruns::status loop]
    if {$why ne ""} { error "the whole-loop run failed: $why" }
    if {$params_error ne ""} { error "the block runs failed: $params_error" }
    set r [freq::measure [freq::read_raw [loopruns::raw loop trimmed.raw]]]
    set model [parse [icarus $dir $params $temp]]
    print $model [dict get $r f_mhz]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {agree::main $argv} message]} {
        puts stderr "agree.tcl: $message"
        exit 1
    }
}
