* params - the parameter deck of the real-number model (model/sibtick_model.sv): one ngspice run of
* block benches at a corner and mismatch sample, temperatures swept inside it
*
* scripts/params.tcl writes run.sp in $SIGNOFF_DIR/params: its control section sets ptemps
* (-40 0 27 85 125), tfull (the corner's own temperature, 27 C if it is not one of those) and
* sources one deck a part, in this order, each deck = the corner's header ($SIGNOFF_HEADER: models,
* temperature, seed, mismatch switch), the cells as signoff netlists them ($SIGNOFF_NETLIST, gen and
* kdist extracted), CLK_OUT's load cell, then the part. Each part is a new circuit, so under
* mismatch each block has one draw, which alterparam and reset keep inside the part. Every part
* appends its lines to params.out; run.sp ends it with "done".
*
*   part                    taken from (its source bench)         gives; what it leaves out
*   benches/params_bias.sp  kdist_temp.sp: op at each T           I_R, I_C (TC1 16, TC2 4), R0 = V_R/I_R
*   benches/params_c0.sp    c0.sp's method, one transient a code  C to V_R(T): C(0) and the 9 one-hot
*                                                                 increments at tfull; C(0), C(511) at
*                                                                 the others (increments scaled by
*                                                                 their C(511) - C(0))
*   benches/params_win.sp   rc_window.sp: chain a against r1,     t_win at tfull at the lock's T and
*                           chains p at codes 178 and 128         currents; its slope against the dump
*                                                                 level less V_R, for the other T
*   benches/params_int.sp   int_xfer.sp, 10 frames, phases from   eta, C_S/C_INT, preset, at tfull
*                           sources, VCO as its input device
*   benches/params_intdc.sp int_loop.sp: op at each T             V_os = -(OTA DC offset) at each T;
*                                                                 clamps at tfull; the switches'
*                                                                 charge injection left out
*   benches/params_vco.sp   vco_tune.sp, steps and one ramp a T   CK64 against VCTRL, 8 points a T
*
* Lines of params.out (units: uA, kOhm, fF, V, MHz, mV, ps):
*   bias T ir ic r0 | c0 TFULL c0 d0..d8 c511 | c0ends T c0 c511
*   win TFULL ps ps178 ps128 vc178 vc128 | int TFULL cs_over_ci eta vpre | intdc T vosdc_mv
*   clamp TFULL v1 v2 | vco T N v1 f1 ... | done
*
* CPU time of one run (scripts/ngcpu.tcl's line at the end of its log), no mismatch, one thread:
* 40.3 s at tt, 42.4 s at ss_cold (2026-12-22, two runs side by side).
.end
