# Icarus run of the phase logic's self-checking bench (tests/phase_tb.sv): every output against
# the frame table in both half periods, through asynchronous resets mid-frame. The kit cells that
# the RTL instantiates come from the kit's functional Verilog models ($PDK_ROOT). The bench exits
# non-zero on any miss; exec turns that into a failed test.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set pdk $::env(PDK_ROOT)
set kitv [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]

test phase-rtl-1 {sibtick_phase RTL meets the frame table in Icarus} -body {
    set vvp [file join $work phase_tb.vvp]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $vvp [file join $root tests phase_tb.sv] \
        [file join $root rtl sibtick_phase.sv] [file join $kitv primitives.v] \
        [file join $kitv sky130_fd_sc_hd.v]
    exec vvp -n $vvp
} -match glob -result {PASS: * checks*}

cleanupTests
