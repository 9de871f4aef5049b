# Synthesis of the Sibtick phase logic to sky130_fd_sc_hd, written as one SPICE subcircuit.
# Run from the project root:  TMPDIR=/tmp yosys -c scripts/synth_phase.tcl
# Writes build/rtl/sibtick_phase.spice: .subckt sibtick_phase VDD VSS CK64 EN CLK_OUT PHI_DSCH
# PHI_XFER PHI_XFERB PHI_CH PHI_CHB PHI_INT PHI_INTB, whose instances use the kit's cells with the
# port order of their SPICE subcircuits and power pins on VDD/VSS. The kit's cell netlists are not
# copied: the simulator is given them by name.

yosys -import

set kit  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib  $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kspc $kit/spice/sky130_fd_sc_hd.spice
set top  sibtick_phase
set out  build/rtl/$top.spice
# Power-gating, delay and probe cells are not logic for this block; clkinv cells (three devices
# where inv_1 has two) only add simulation cost.
set dont_use {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *buf_16 *inv_16 *clkinv*}

file mkdir build/rtl

read_liberty -lib $lib
# read_verilog keeps the port order of the source (VDD VSS CK64 EN ...).
read_verilog -sv -DUSE_POWER_PINS rtl/$top.sv
hierarchy -check -top $top
# synth warns of the three latches that it infers: they are the design (two masters open while
# CK64 is low in an odd state, u1's latch open while CK64 is high; see the RTL).
synth -top $top -flatten
set du {}
foreach p $dont_use { lappend du -dont_use $p }
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
splitnets -ports
opt_clean -purge

# The text that a yosys command prints, quietly.
proc ys_text {args} {
    set tmp build/rtl/ys_text.txt
    yosys tee -q -o $tmp {*}$args
    set f [open $tmp]; set t [read $f]; close $f
    file delete $tmp
    return $t
}

# Port order of every cell, from the kit's SPICE subcircuit lines.
set f [open $kspc]; set ktxt [read $f]; close $f
set kports [dict create]
foreach {- name ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $ktxt] {
    dict set kports $name [string trim $ports]
}

# Output drivers, by their loads. Each switch phase of the integrator drives two switch gates of
# sibtick_int (0.84/0.15 NMOS or 0.84/0.35 PMOS: 1-2 fF of gate charge a phase) and ~10 fF of
# wire: strength 1 (benches/phase_timing.sp still loads them with 60 fF: PHI_INT rises in 0.96 ns
# and falls in 0.38 ns at tt, 10-90%). PHI_DSCH drives gates in sibtick_rc and the ties of
# sibtick_c0 (39 fF) and its wire: an inv_1. PHI_CH and PHI_CHB drive one NOR input each of the
# steering latch in sibtick_rc (3 fF) and their wires (10 fF): two dfbbp_1, instantiated in the
# RTL, equal cells with equal loads (the charge window opens on one and closes on the other; the
# logic takes u0 from their complement outputs). CLK_OUT has a clkbuf_4 input, 20 fF and its
# wire: strength 2 for its duty. Each driver is its own cell; larger strengths only cost
# simulation time (the kit draws them as more transistors). The table sets the strength of each
# port's driver cell.
set drive {CLK_OUT 2 PHI_DSCH 1 PHI_XFER 1 PHI_XFERB 1 PHI_CH 1 PHI_CHB 1 PHI_INT 1 PHI_INTB 1}
yosys cd $top
# Two ports of one function would share a net: give the second a buffer (none in this RTL, which
# gives each port its own driver).
insbuf -buf sky130_fd_sc_hd__buf_2 A X
foreach {p n} $drive {
    set drv [list o:$p %ci1 c:* %i]
    set types [regexp -all -inline -line {^\s*cell\s+\\(\S+)\s} [ys_text dump {*}$drv]]
    if {[llength $types] != 2} { error "$p: expected one driving cell, found: $types" }
    set ty [lindex $types 1]
    regsub {_[0-9]+$} $ty _$n tyn
    if {![dict exists $kports $tyn]} { error "$p: the kit has no $tyn for $ty" }
    if {$tyn ne $ty} { chtype -set $tyn {*}$drv }
}
yosys cd

# Swap the Liberty views for stubs in the kit's SPICE port order, with the power pins, and tie
# those to VDD/VSS (n-well and p-substrate bias with them).
set used {}
foreach {- ty} [regexp -all -inline -line {^\s*cell\s+\\(sky130_fd_sc_hd__\S+)\s} [ys_text dump]] {
    lappend used $ty
}
set stubs ""
foreach ty [lsort -unique $used] {
    set ports [dict get $kports $ty]
    append stubs "(* blackbox *) module $ty ([join $ports {, }]);\n  inout [join $ports {, }];\nendmodule\n"
}
set f [open build/rtl/${top}_stubs.v w]; puts -nonewline $f $stubs; close $f
yosys cd
read_verilog -lib -overwrite build/rtl/${top}_stubs.v
file delete build/rtl/${top}_stubs.v
yosys cd $top
foreach c [split [string trim [ys_text select -list c:*]] \n] {
    set c [lindex [split $c /] end]
    foreach pin {VPWR VPB} { connect -port $c $pin VDD }
    foreach pin {VGND VNB} { connect -port $c $pin VSS }
}
yosys cd

# Every net needs one name: an alias left between two named wires would need a jumper element.
# write_spice leaves the top module unwrapped: take the top mark off so that it writes a .subckt.
setattr -mod -unset top $top
ys_text write_spice -neg VSS -pos VDD $out
set f [open $out]; set net [read $f]; close $f
if {[regexp -line {^V\S*\s} $net]} { error "$out: a jumper source is left in the netlist" }
if {![regexp -nocase -line "^\\.subckt $top VDD VSS CK64 EN CLK_OUT PHI_DSCH PHI_XFER PHI_XFERB PHI_CH PHI_CHB PHI_INT PHI_INTB\$" $net]} {
    error "$out: .subckt $top has not the expected ports"
}
tee -o build/rtl/${top}_stat.txt stat
