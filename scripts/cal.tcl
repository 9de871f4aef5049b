# cal.tcl - the cal command bench: the calibration of one mismatch sample at one corner, on the
# real-number model.
#
# 1. One ngspice run of the block benches with the sample's mismatch, temperature swept inside
#    (benches/params.sp through scripts/params.tcl): the parameter file $SIGNOFF_DIR/params.txt.
# 2. The SAR (rtl/sibtick_cal.sv) and the model (model/sibtick_model.sv) in Icarus
#    (benches/cal_tb.sv): a power-up and a calibration at each of -40, 0, 27, 85 and 125 C, the
#    frequency after DONE at that temperature; then a calibration at 27 C with the temperature
#    moved to each of the five afterwards, CODE held.
# 3. The figures, from the bench's lines (cal::figures):
#      error_pct       max over T of |f(T) / 32 MHz - 1| * 100, f measured after calibration at T
#      error_sar_pct   the same at the code that the search held after bit 0, before the
#                      neighbour's count (the model's f_lock at that code): what a one-sided
#                      search would leave
#      drift_pct       max over T of |f(T) / f(27 C) - 1| * 100, calibrated at 27 C, CODE held
#      time_us         max over T of the time from EN rising to DONE
#      code_m40 ... code_125   the codes found
# A missing, repeated or garbled line, a temperature missing, no closing "cal_tb done", or a
# failed simulation fails the bench (exit 1), and no figure is printed.
#
#   tclsh scripts/cal.tcl                    (a command bench of signoff, from the project's root)
#   tclsh scripts/cal.tcl -log FILE          (figures from a bench log alone: the tests)

set here [file dirname [file normalize [info script]]]

namespace eval cal {
    variable temps {-40 0 27 85 125}
    variable target_mhz 32.0
}

# Reads the bench's output text; returns a dict: cal -> {T {code .. code_sar .. f_mhz ..
# f_sar_mhz .. time_us ..}}, drift -> {T {code .. f_mhz ..}}.
proc cal::parse {text} {
    variable temps
    set want(cal) {code code_sar f_mhz f_sar_mhz time_us}
    set want(drift) {code f_mhz}
    set out [dict create cal {} drift {}]
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "cal_tb done"} { set done 1; continue }
        if {![regexp {^(cal|drift)\s+(.*)$} $line -> kind rest]} { continue }
        if {$done} { error "a '$kind' line after 'cal_tb done'" }
        set fields [dict create]
        foreach word $rest {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} { error "unreadable field '$word' in: $line" }
            if {![string is double -strict $value]} { error "$key is not a number in: $line" }
            dict set fields $key $value
        }
        if {![dict exists $fields temp_c]} { error "no temp_c in: $line" }
        set t [expr {round([dict get $fields temp_c])}]
        if {abs([dict get $fields temp_c] - $t) > 1e-6} { error "temperature [dict get $fields temp_c] is not whole: $line" }
        foreach key $want($kind) {
            if {![dict exists $fields $key]} { error "no $key in: $line" }
        }
        if {[dict exists $out $kind $t]} { error "two '$kind' lines at $t C" }
        dict set out $kind $t $fields
    }
    if {!$done} { error "the bench did not reach its end (no 'cal_tb done')" }
    foreach kind {cal drift} {
        foreach t $temps {
            if {![dict exists $out $kind $t]} { error "no '$kind' line at $t C" }
        }
        if {[dict size [dict get $out $kind]] != [llength $temps]} {
            error "'$kind' lines at temperatures other than $temps"
        }
    }
    return $out
}

# The figures of one sample from parse's dict: a list of {name value format} in print order.
proc cal::figures {runs} {
    variable temps
    variable target_mhz
    set err -1.0
    set err_sar -1.0
    set time -1.0
    foreach t $temps {
        set r [dict get $runs cal $t]
        set f [dict get $r f_mhz]
        set fs [dict get $r f_sar_mhz]
        if {$f <= 0 || $fs <= 0} { error "a frequency of zero or less at $t C" }
        set e [expr {100.0 * abs($f / $target_mhz - 1.0)}]
        set es [expr {100.0 * abs($fs / $target_mhz - 1.0)}]
        if {$e > $err} { set err $e; set err_t $t }
        if {$es > $err_sar} { set err_sar $es }
        if {[dict get $r time_us] < 0} { error "a negative calibration time at $t C" }
        if {[dict get $r time_us] > $time} { set time [dict get $r time_us] }
    }
    set fref [dict get $runs drift 27 f_mhz]
    if {$fref <= 0} { error "a frequency of zero or less at 27 C" }
    set drift -1.0
    foreach t $temps {
        set d [expr {100.0 * abs([dict get $runs drift $t f_mhz] / $fref - 1.0)}]
        if {$d > $drift} { set drift $d }
    }
    set out [list [list error_pct $err %.5f] [list error_temp_c $err_t %d] \
                 [list error_sar_pct $err_sar %.5f] [list drift_pct $drift %.5f] \
                 [list time_us $time %.3f]]
    foreach t $temps {
        set name code_[string map {- m} $t]
        lappend out [list $name [expr {int([dict get $runs cal $t code])}] %d]
    }
    return $out
}

proc cal::print {figures} {
    foreach fig $figures {
        lassign $fig name value fmt
        puts [format "%s = $fmt" $name $value]
    }
}

proc cal::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this as a command bench of signoff"
    }
    return $::env($name)
}

# Compiles and runs the Icarus bench on one parameter file; returns its output text.
proc cal::icarus {dir params} {
    set root [file dirname $::here]
    set vvp [file join $dir cal_tb.vvp]
    set srcs [list [file join $root benches cal_tb.sv] [file join $root rtl sibtick_cal.sv] \
                  [file join $root model sibtick_model.sv]]
    if {[catch {exec iverilog -g2012 -o $vvp -s cal_tb {*}$srcs 2>@1} msg]} {
        error "iverilog: $msg"
    }
    set log [file join $dir cal_tb.log]
    set status [catch {exec vvp -n $vvp +PARAMS=$params >$log 2>@1} msg]
    set f [open $log]
    set text [read $f]
    close $f
    if {$status} { error "vvp failed: [string range $text end-600 end] $msg" }
    return $text
}

proc cal::main {argv} {
    if {[lindex $argv 0] eq "-log"} {
        if {[llength $argv] != 2} { error "usage: cal.tcl -log FILE" }
        set f [open [lindex $argv 1]]
        set text [read $f]
        close $f
    } elseif {[llength $argv]} {
        error "usage: cal.tcl \[-log FILE\]"
    } else {
        source [file join $::here params.tcl]
        set dir [env SIGNOFF_DIR]
        file mkdir $dir
        set params [params::make $dir]
        set text [icarus $dir $params]
    }
    print [figures [parse $text]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cal::main $argv} message]} {
        puts stderr "cal.tcl: $message"
        exit 1
    }
}
