# Constraints of the calibration logic (sibtick_cal), read by the ORFS flow and by flow/flow.tcl's
# timing at each corner.
current_design sibtick_cal

# CLK_OUT at its fastest in use: code 0 at the fast corner locks at 56.8 MHz (17.6 ns); 17.0 ns
# covers it.
create_clock -name clk_out -period 17.0 [get_ports CLK_OUT]
# REF_CLK, the 1 MHz reference; the logic samples it in the CLK_OUT domain through a synchroniser.
create_clock -name ref_clk -period 1000.0 [get_ports REF_CLK]
# The two clocks come from unrelated sources: no path between them is timed.
set_clock_groups -asynchronous -group {clk_out} -group {ref_clk}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# EN and RST_N come from the chip's always-on logic, CODE and DONE go to the C0 switches and the
# chip: 30% of the period each way, none early.
set period 17.0
set inputs [list [get_ports EN] [get_ports RST_N]]
set_input_delay  -clock clk_out -max [expr {0.3 * $period}] $inputs
set_input_delay  -clock clk_out -min 0.0 $inputs
set_output_delay -clock clk_out -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk_out -min 0.0 [all_outputs]
# Both inputs are asynchronous to CLK_OUT: EN clears a reset synchronizer (EN rising is taken in
# two CLK_OUT edges later) and RST_N is released with CLK_OUT stopped (the loop holds it low while
# EN is low). The budget above bounds their late arrival; no hold or removal check holds for them.
set_false_path -hold -from $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# CODE drives one bit switch's gate and its wire in sibtick_c0; DONE the chip's logic.
set_load 0.02 [all_outputs]

set_max_transition 1.5 [current_design]

# 5% on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
