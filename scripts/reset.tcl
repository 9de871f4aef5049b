# Reset test of the calibration logic: synthesizes rtl/sibtick_cal.sv with Yosys to
# sky130_fd_sc_hd (tt Liberty, dfflibmap + abc), then runs benches/reset_tb.sv in Icarus on the
# RTL and on the gate-level netlist with the kit's cell models (FUNCTIONAL, unit delay). Prints
# each netlist's unknown output bits a phase, then
#   unknown_outputs = N    output bits unknown at some check, summed over phases and netlists
# and exits non-zero if a tool fails or a run did not reach its end.
# Run from the project root:  tclsh scripts/reset.tcl
# Writes under $SIGNOFF_DIR when set, else build/reset.

namespace eval reset {
    variable phases {held released running}
}

# Reads the bench's output: a dict phase -> {checks N unknown_bits K mask M}. Fails unless every
# phase is there once, with its checks, and the end line follows them.
proc reset::parse {text} {
    variable phases
    set out {}
    foreach {- name checks k mask} [regexp -all -inline -line \
            {^reset_tb: phase (\S+) checks (\d+) unknown_bits (\d+) mask (\S+)$} $text] {
        if {[dict exists $out $name]} { error "phase $name printed twice" }
        if {![regexp {^[01],[01]{9}$} $mask] || [regexp -all 1 $mask] != $k} {
            error "phase $name: mask $mask does not give $k unknown bits"
        }
        dict set out $name [dict create checks $checks unknown_bits $k mask $mask]
    }
    foreach p $phases {
        if {![dict exists $out $p]} { error "phase $p not printed: the run did not reach it" }
        if {[dict get $out $p checks] == 0} { error "phase $p made no check" }
    }
    if {[dict size $out] != [llength $phases]} { error "unknown phase in: [dict keys $out]" }
    if {![regexp -line {^reset_tb: end$} $text]} { error "no end line: the run did not reach its end" }
    return $out
}

# Unknown output bits of one run: the sum over its phases.
proc reset::unknown_bits {parsed} {
    set n 0
    dict for {p d} $parsed { incr n [dict get $d unknown_bits] }
    return $n
}

proc reset::fail {msg} {
    puts stderr "reset: $msg"
    exit 1
}

# Runs a command with its output in a log; fails with the log's tail.
proc reset::run {log args} {
    if {[catch {exec {*}$args >& $log} msg]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "[lindex $args 0] failed ($msg); log: $log"
    }
    set f [open $log]; set text [read $f]; close $f
    return $text
}

proc reset::main {} {
    variable phases
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set root [pwd]
    set rtl [file join $root rtl sibtick_cal.sv]
    set tb [file join $root benches reset_tb.sv]
    foreach f [list $rtl $tb] { if {![file isfile $f]} { fail "$f: missing" } }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build reset]
    }
    file mkdir $work
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set lib [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set gl [file join $work sibtick_cal_gl.v]

    # Synthesis. Power-gating and probe cells are not logic for this block.
    set du {}
    foreach p {*lpflow* *probe*} { lappend du -dont_use $p }
    set ys [file join $work synth.ys]
    set f [open $ys w]
    puts $f [join [list \
        "read_liberty -lib $lib" \
        "read_verilog -sv $rtl" \
        "hierarchy -check -top sibtick_cal" \
        "synth -top sibtick_cal -flatten" \
        "dfflibmap -liberty $lib $du" \
        "abc -liberty $lib $du" \
        "opt_clean -purge" \
        "tee -q -o [file join $work synth_stat.txt] stat" \
        "write_verilog -noattr $gl"] \n]
    close $f
    set ::env(TMPDIR) /tmp
    run [file join $work synth.log] yosys -q -s $ys
    if {![file isfile $gl]} { fail "$gl: not written" }

    set kitv [file join $kit verilog]
    set nets [dict create \
        rtl  [list $rtl] \
        gate [list -DFUNCTIONAL -DUNIT_DELAY=#1 $gl [file join $kitv primitives.v] \
                  [file join $kitv sky130_fd_sc_hd.v]]]
    set total 0
    dict for {name srcs} $nets {
        set vvp [file join $work reset_$name.vvp]
        run [file join $work compile_$name.log] iverilog -g2012 -o $vvp -s reset_tb $tb {*}$srcs
        set text [run [file join $work sim_$name.log] vvp -n $vvp]
        if {[catch {parse $text} parsed]} { fail "$name: $parsed" }
        foreach p $phases {
            set d [dict get $parsed $p]
            puts [format "reset: %-4s %-8s %5d checks, %d unknown output bits (DONE,CODE: %s)" \
                $name $p [dict get $d checks] [dict get $d unknown_bits] [dict get $d mask]]
        }
        incr total [unknown_bits $parsed]
    }
    puts "unknown_outputs = $total"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    reset::main
}
