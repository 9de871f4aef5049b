# Review table

One row for each finding of the design review of the plan (DR1-DR10), of its second reading
(R2-1 to R2-4), of the review of the first cut (DR11-DR19) and of a reading of the documents,
with the test or run that covers it, or its pending row in `signoff/pending`.
"Covered by" names what runs in CI.

| Finding | What was wrong in the plan | Fix taken | Covered by |
|---|---|---|---|
| DR1 C0 trim range against the kit's MIM law | Mixed plate sizes and the corner of a small plate put code 0 at ss_cold and full code at ff_hot inside the bracket, and left the array non-monotonic at the corners | All nine bits of one 2.0 um unit; fixed part in four 20.85 um plates; R0 set to centre the bracket (sibtick_c0, sibtick_rc) | Rows `bracket_code0`, `bracket_full` (bracket bench, whole loop, slow and fast corners at -40 and 125 C); project rows `c0_step`, `c0_monotonic`, `c0_bracket_code0`, `c0_bracket_full` (c0 bench: C(0), C(511), largest and smallest step at each corner) |
| DR2 Off-state switch capacitance inside C(0) | An off bit's floating bottom plate puts its switch junctions in series with the unit: 50-100 units at code 0 that the budget left out, with a junction TC | C(0) taken as simulated with the switches in place; step = u - C_p; the c0 bench prints the off-state share (6.6% of C at code 178, tt) | c0 bench (`off_share_pct` at every corner); drift row at every corner, at the code a trimmed part holds (R2-4); the K-fit takes each corner's C0(T) at its own code (tests/kfit.test, DR15). The model takes C0(code) with the switches in place from its own c0 part (benches/params_c0.sp), off-state share included; row `model_agree` (agree bench at every corner; 0.131% at tt, signoff sim of 2026-12-22) |
| DR3 Loop gain spread | A Gm-C integrator made g vary about 10x over codes and corners | Charge-transfer integrator (C_S into C_INT), VCO tracking R0 C0 (res_high_po V-to-I, MIM-loaded ring); g per corner and code tabled in the design notes | Rows `stab_fll` (step bench: typical +32 and 448 -> 480), `stab_int` (int_loop), `settle` (loop); the g table in the design notes ("Loop gain per corner and code") |
| DR4 Settling budget | 1 us + 14 frames exceeded 2.5 us; a preset aimed at 64 MHz +-30% started far away at ss_cold | Generator and kdist settle I_C/I_R in ~9 ns after EN (the generator runs from supply-up); VCTRL preset to the typical code's lock level (VGS of a V-to-I replica plus V_R) | Row `settle` at every corner (loop bench, gen and kdist extracted: 0.671 / 0.943 / 0.586 us); project row `bias_en_settle` (kdist_en on the extracted kdist: 33.6 / 49.2 / 45.3 ns). At the crossing of slow transistors with low R and C, -40 C, bias settling reads 313 ns: pending item `crossing_ic_headroom` |
| DR5 A frequency window that hides ringing | An 8-cycle window is two frames and a 32-cycle final averages a limit cycle | f_frame over one frame aligned to PHI_CH; overshoot from f_frame; every frequency figure printed only with proof of lock (last 8 frames within 0.05%, V_C - V_R within 2 mV, VCTRL inside its clamps) | tests/freq.test: `ringing_up`, `ringing_down` (35.000% overshoot known), `alternating` (must fail the lock proof), `settling_monotonic`; row `stab_fll` |
| DR6 Railed or frozen loop at the code ends and crossings | A railed loop reads above 33.6 MHz; VCTRL below cut-off stops the ring | VCO range and V-to-I floor current, VCTRL swing limits above cut-off, lock proof on every frequency figure | Bracket rows with the lock proof (a railed run fails rather than reads); `make crossings` runs the bracket bench at codes 0 and 511 at the crossings of process, passives and supply: ss_cold_hv recorded in the design notes (Crossings); the other three were stopped unfinished this session: pending item `crossings_bracket` |
| DR7 Calibration hold and reset | EN reset the SAR; a one-hot phase counter could sit in an illegal state | RST_N resets the SAR; EN resets the analog path and a binary, fully decoded phase counter (2-bit Gray upper state and a binary LSB: all 8 codes on the cycle) | Phase counter: tests/phase.test (Icarus, every state and a mid-frame reset) and the phase_timing bench. The SAR (rtl/sibtick_cal.sv, reset by RST_N alone): the logic bench (row `logic_bench`: EN toggled after DONE, EN falling mid-search, REF_CLK absent, late, runt and stopped after DONE, RST_N mid-search, on the slow, typical and fast parameter sets; failures 0) and the reset test on the RTL and a gate netlist (row `logic_reset`: 0 unknown outputs) |
| DR8 Headroom at ss_cold | V_R following VBE left no headroom for a PMOS input pair and the steering gates at 1.62 V, -40 C | V_R 0.45 V at 27 C (R0 11.2 kOhm), lvt input pairs and lvt current units, NMOS-led lvt steering switches (L 0.35) with 0.38 V overdrive at ss_cold | Rows `lock` and `settle` at ss_cold; project rows `rc_overdrive`, `rc_ic_range`, `bias_rout_ir`, `bias_rout_ic`; `make crossings` (slow and cold at 1.98 V, and slow transistors with low R and C, where IC reaches 0.627 V: pending item `crossing_ic_headroom`), design notes, Crossings |
| DR9 CI time | 44 whole-loop runs at 3 min each, and the cal runs, against the 120 min limit | One tt whole-loop run timed on one thread and recorded; temperatures swept inside one deck | Design notes, "Run time and CI": 5.5 min for one tt run on one thread, over the 3 min budget (what dominates is recorded there); 47 whole-loop runs in CI, 33 min of CI wall time. The cal bench is one ngspice run of six block parts a sample and corner, temperature swept inside (about 54 s of CPU; 60 runs, and 60 more for its planted fault); CI prints its wall time, ngspice CPU time, whole-loop microseconds and longest chain (design notes, "Run time and CI") |
| DR10 TC2 trim range | A +-0.5 ppm/K^2 trim moved I_T by +-67% and TC1 past its trim | TC2 trim of 1/4-unit steps of R_BC, range 5.0% of I_T, from the K-fit (the corners need 3.0%) | The K-fit's output in the design notes ("K-fit"); drift row at every corner with one pair of TC codes |
| R2-1 Switched-off C0 plates float, so the frequency creeps after calibration | A bit cleared while V_C is high leaves its plates charged; the charge leaks away over micro- to milliseconds and moves the junction capacitance | A tie NMOS a bit (gate PHI_DSCH) grounds every off plate in each discharge; the code is also taken into C0 only during PHI_DSCH (a code gate a bit), so no bit changes while I_C charges C0 | Project row `c0_memory` at every corner (rc_memory bench: a bit cleared with V_C at 0.41 V; 0.67 ppm against a bit always clear at tt, 21 ppm at ff_hot, row 100 ppm); before the ties the same case showed 1809-3757 ppm |
| R2-2 The REF_CLK watchdog can discard a finished calibration | Nothing limits the watchdog to the search; a REF_CLK that starts late is not said to restart it | In rtl/sibtick_cal.sv: the watchdog acts only while DONE is low and returns CODE 178; when REF_CLK moves again the search restarts from the MSB after a lock wait; after DONE, REF_CLK is ignored and CODE held until RST_N | Logic bench cases `ref_absent`, `ref_late` (REF_CLK from 300 us) and `ref_stop_after_done` on three parameter sets (row `logic_bench`) |
| R2-3 EN falling during the search can leave a wrong code with DONE high | The plan holds CODE across EN but says nothing of a search in progress | In rtl/sibtick_cal.sv: EN clears a reset synchronizer at once (CLK_OUT stops with EN low); at the next CLK_OUT edges the FSM aborts a search under way (CODE 178) and restarts from the MSB after the lock wait; after DONE EN is ignored | Logic bench cases `en_mid_search` (DONE never high with a wrong code; the search completes with the right one) and `en_after_done` (row `logic_bench`) |
| R2-4 Drift and supply rows test slow and fast parts at a code they never use | Both benches used the typical code at every corner, where the off-state share (with its own TC) differs from a trimmed part's | The drift and supply decks first find the code that gives 32 MHz at 27 C (or 1.80 V) at the corner, and hold it through the sweep; TC codes stay at the typical optimum | Rows `drift` and `supply` at every corner. The c0 bench shows the case's size: C at code 0 moves +0.29% from 27 to 125 C, at code 178 +0.13%, at code 511 -0.01% (tt) |
| DR11 The step bench leaves too few frames at ss_cold | Codes stepped 2.0 us after EN; at ss_cold code 480 (240 ns frames) 7 frames followed where the lock proof needs 8, so `stab_fll` had no value there | Both code steps 1.2 us after EN (benches/step.sp, `tcode`, its one source: the post reads the step time from the run's code vector); the overshoot is taken from the last frame before the step; the lock proof unchanged | Row `stab_fll` at every corner (step bench at ss_cold: 0.040% / 9.28%, first run with the early step; at tt 0.055% / 0.184%); tests/freq.test step cases (known step time and overshoot, no code vector, flat code, late step, peak in the second frame); design notes, the whole loop, failures 6-9 |
| DR12 The charge-window bench loads the phase wires lighter than the core | rc_window and phase_timing put 5 fF on PHI_CH and PHI_CHB (core 10 fF) and 20 fF on IC, where kdist's I_C output alone is 94 fF; with the loop's loads the first cut's window read -53.8 / -77.8 / -42.3 ps (tt / ss_cold / ff_hot, row +-50 ps) | One include of wire loads (spice/sibtick_wires.spice) for the core and every block bench; IC and IR fed through a copy of kdist's output stage (benches/kdist_out.spice, its capacitance checked against kdist_rout's cout_ic_ff, and the drawn kdist's wiring on the cascode drains added from the extraction: 113 fF on I_C's, 97 fF on I_R's); in sibtick_rc the dump resistor a copy of R0, a cross-coupled NOR pair driving the steering switches (break before make), an IC dummy; PHI_CH and PHI_CHB on equal dfbbp_1 with equal loads | Project row `rc_window` at every corner (+29.0 / +22.8 / +10.9 ps at lock with the drawn wiring; +20.0 / +10.9 / +1.6 ps before it), phase_timing's `win_ps` (-1.5 / -1.6 / -0.9 ps) and rows `phase_*`; design notes, front end, failures 16-17. The window's term that follows I_C/I_R through IC's capacitance: pending item `dump_level` |
| DR13 No path for I_C after EN | The phase logic reset PHI_CH and PHI_CHB low: IC rose to 0.98 V before the first PHI_CHB edge at ss_cold, the bias lines moved 16-17 mV, and kdist_en, with IC on a source, could not see it | PHI_CHB set high while EN is low (rtl/sibtick_phase.sv, on a set-reset flip-flop equal to PHI_CH's); kdist_en runs with sibtick_rc, sibtick_c0 and sibtick_phase behind IC | Project row `bias_en_settle` (kdist_en with the real front end: 34 / 36 / 36 ns; the first cut's logic read 400 ns at ss_cold) and kdist_en's `ic_max_en_v`, `dvbp_mv`, `dvbt_mv`; row `settle` at ss_cold (one loop run with the second-cut front end: 0.768 us, first cut 0.921 us); tests/phase.test (PHI_CHB high while EN is low); design notes, front end, failure 18 |
| DR14 C0's step under mismatch and at every corner | The 0.2% step was judged at tt only (ss_cold 0.218%), and no bench ran C0 with mismatch | c0 bench measures one front end code by code (one draw a sample) and writes its C0 table; scripts/c0step.tcl gives the largest and smallest step and their codes (tests/c0step.test) | Project rows `c0_step` at every corner (met at tt and ff_hot; unmet at ss_cold, 0.217%: pending `sibtick:spec:c0_step` with the range-against-step analysis and three attempts) and `c0_step_mismatch` (20 samples at tt: 0.1992% at most, met); design notes, front end, "C0's step at the slow corner" and the model: the cal bench takes each sample's C0 increments from its own c0 part, and row `cal_error` judges the calibration over 20 samples at every corner (0.119% at most, signoff sim of 2026-12-22), with the neighbour's count after bit 0 (0.238% at most without it) |
| DR15 The fast corner's rise above 85 C | ff_hot's code 415 rose 0.30% from 85 to 125 C against C0's sign; the pending C0 term, fitted at the typical code, would have pushed it further | Block runs at 85 and 125 C: leakage off VC and the plates is small and of the other sign; causes are the fit's curvature, its one-segment R0 and the window term through IC; gen_temp and kdist_temp take sibtick_rc's R0, the K-fit takes each corner's C0(T) at its own code and the window term, kdist refitted (9.5 / 58.375 units, TC1 16, TC2 4) | Project rows `bias_ratio_drift`, `bias_ratio_typ` (kdist_temp), tests/kfit.test (per-corner C0, the window term, the refit runs); whole-loop check at ff_hot 85 / 125 C: +0.275% (design notes, bias blocks, DR15); the loop's own share (+0.08%, the integrator's lock point) goes with DR19; `drift` row at every corner, on the extracted core, with the whole-loop fixture at the refit's codes (TC1 16, TC2 4) |
| DR16 The PNP pair cannot be a common centroid as netlisted | Q1 + Q2a-e as six devices: Q1 never on Q2's centroid; dummies added only in the layout fail LVS | Three PNP dummies (every terminal on VSS) in the schematic, Q1 in the middle of a 3 x 3 array, Q2 at (-1,0), (0,1), (1,1), (1,-1), (-1,-1); Kelvin force and sense wires at Q1's emitter; OTA input pairs as m = 2 halves drawn ABBA; R_BP and R_BC interleaved in one array with end dummies (layout/sibtick_gen.tcl) | signoff/sibtick_gen.toml (kind analog): DRC (KLayout deck and Magic), LVS, and the locked `startup` row on the extracted cell at every corner; the planted layout fault tests/faults/gen_q2_emitter_on_e1.patch (a Q2 unit's emitter on E1), caught by LVS; design notes, "Drawn cells: sibtick_gen" |
| DR17 The res_high_po head has a TC | The c0 bench took R0 back to 27 C with the body TC alone (0.5% off at -40 C); the K-fit's R0 was one 1.41/46.5 resistor, not the cell's two segments | The c0 bench takes R(27 C)/R(T) from a bench copy of R0 (sibtick_rc's two segments, heads included) simulated at both temperatures; gen_temp and kdist_temp load I_R with sibtick_rc's own R0 | Project rows `c0_bracket_code0`, `c0_bracket_full` (c0 bench; at ss_cold R0 taken back to 27 C reads 12.642 kOhm from -40 C and from 125 C alike, `signoff sim` of 2026-12-22, design notes, front end, failure 20); rows `bias_ratio_drift`, `bias_ratio_typ` and the kdist configuration's `drift_bias` (kdist_temp with sibtick_rc); K-fit cases tests/cases/kfit/gen_temp_*.txt rerun with the cell's R0 |
| DR18 CI passes only on a fast machine | 47 whole-loop runs, drift's six in series, 30 min time-outs: time-outs on a machine 2.7 times slower a thread; CI may get 2 cores | Whole-loop tolerances chosen from runs at every corner and both temperature ends (Gear, reltol 2e-4, vntol 1e-5, abstol 1e-11, noopiter, KLU): 48-52% of the first cut's cost a microsecond at tt on the schematic; bracket, step, drift and supply as command benches whose runs start side by side (scripts/loopruns.tcl), trim search of 1.6 us (scripts/trim.tcl); drift and supply runs 3.1 us (lock proof checked on 4.1 us runs cut at 3.1 us at every corner): 153.7 us in all; `minutes` at least six times each bench's run time here with the extracted core; CI prints its cost (scripts/cicost.tcl) and fails past 190 us or a chain of more than 2. Not met: with gen and kdist extracted a microsecond costs about twice the schematic's (kdist's unit devices), about the first cut's cost, not 65% of it; a CI on a machine 2.7 times slower a thread is not measured and would by these figures pass 120 min | .ci/run's last lines (CI run of 2026-12-22 on a clean clone: 111.5 min of wall time, 43825 s of ngspice CPU over 139 runs, 153.7 us of whole-loop transient in 47 runs, longest chain 2; verdicts: SIGNOFF OPEN sibtick; SIGNOFF PASS sibtick_gen; SIGNOFF PASS sibtick_kdist (the machine also ran four of the crossings' whole-loop runs, at lower priority, for its first hour)); tests/trim.test, tests/cicost.test, tests/loopruns.test; design notes, the whole loop, "Run time and CI" (the cost before and after the extraction, the run lengths, the time-outs) |
| DR19 The lock point leaves the proof at a passive crossing | Code 511 with ff transistors and R and C high, 125 C, 1.62 V locked with V_C - V_R 2.07 mV at mid-INT | Cause found in a whole-loop run of the case: VCTRL locks at 0.46 V, where the integrator OTA's output cascode leaves saturation and the OTA holds VCTRL only with ~2 mV of input offset; MB2B 8/1 (was 1.33/1) lowers the fold nodes: 0.29 mV at 0.46 V, and in the same loop run V_C - V_R in INT -0.47 mV (was -2.03 mV) | Project row `int_offset_low` (int_loop's `vos_low_mv` at ff_hot, 1.62 V, VCTRL held at 0.46 V: 0.29 mV, row 0.5 mV; 1.57 mV before the fix); `make crossings` (its bracket run at ff with R and C high was stopped unfinished: pending item `crossings_bracket`); design notes, loop blocks, failure 11 |
| Documents (2026-12-23) | README and datasheet gave sibtick_core's power as the IP's, CLK_OUT's cycles as equal, and settling without its start-up condition | Said in the power, CLK_OUT, EN and settle entries | Loop bench's `cycle_short_pct`, `cycle_long_pct` (tests/freq.test `cycles_*` cases) |
