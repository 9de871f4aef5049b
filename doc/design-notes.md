# Sibtick design notes

Design failures met, with cause and fix; the K-fit's numbers; the loop gain per corner and code;
run time and CI. Every figure is from the schematic netlists (xschem with junction areas and
estimated wire loads; the phase logic synthesized to sky130_fd_sc_hd), simulated in ngspice by
`signoff sim signoff/sibtick.toml BENCH --corner C` on 2026-12-21 (the block sections) or by the
CI run of 2026-12-22 (`signoff run`, the whole loop), unless it says otherwise; figures of cells
changed since (the integrator) name their run.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high), ff_hot (ff, 1.98 V, 125 C,
R and C low). Figures of extracted layout stand only in the "Drawn cells" sections; the
real-number model's figures stand in "The model, the calibration logic and its flow". "Scratch" marks a run
of a modified copy of a deck, not kept.

## The whole loop

### Failures met

1. **Flip-flops mis-clocked by the simulator's step.** The first whole-loop run (tt, ngspice
   defaults: reltol 1e-3, tran 1n) never locked: PHI_CH came 2 to 9 CK64 periods apart. Across a
   CK64 edge the solver took 0.4 ns steps, so the clock edge at the flip-flops was a few coarse
   points and the b0 flip-flop toggled twice. Runs of 1 us at tt: tran 1n with a clock buffer
   added, still wrong; tran step limited to 0.1 ns, or reltol tightened, every frame 8 CK64
   periods. Cause: numerical (the CK64 edge itself is 0.3 ns at the VCO's output). Fix: the
   whole-loop decks run at reltol 1e-4 with steps of at most 0.1 ns (next item).
2. **Frame-to-frame numerical noise against the 0.05% lock proof.** With the phase logic right,
   the frame frequency at lock wandered from frame to frame. Spread of the frames at lock in
   scratch runs of 2.1-2.6 us at tt: trapezoidal, reltol 1e-3: ~1%; reltol 1e-3 with 50 ps
   steps: 0.14%; reltol 3e-4: 0.22%; 2e-4: 0.27%; 1e-4 with tran 1n: 0.05%; 1e-4, 0.2n: 0.03%;
   1e-4, 0.1n: 0.006-0.025%, but up to 0.074% in runs of the drift deck, whose lock proof then
   failed at tt (125 C) and ff_hot (-40 C). Gear (order 2), reltol 1e-4, 0.1n: standard deviation
   0.0048% of the frame frequency, spread 0.019% over 12 frames. The spread follows the solver's
   tolerance and its ringing, not the circuit: reltol x V_C (0.45 mV at 1e-3) is the same order
   as the V_C error that one frame's 0.1% makes, and the trapezoidal rule rings on the switched
   capacitors. Fix: `.option reltol=1e-4 method=gear` and `tran 0.1n` in
   benches/loop_fixture.spice, which every whole-loop deck includes. Cost: Gear takes 15-30% more
   time than trapezoidal. Later, at half the cost and the same lock at every corner: Gear with
   reltol 2e-4, vntol 1e-5, abstol 1e-11, noopiter and KLU, still tran 0.1n ("Run time and CI").
3. **A code step written in mid-frame overshot 24%.** Step bench at tt, 177 -> 209 at 2.1 us:
   the step landed inside PHI_CH, so C0 grew while I_C was charging it (new units' plates jumping
   from floating to VSS); that frame's V_C read -29.6 mV where the step alone gives about -20 mV,
   and the loop answered it fully: 24.4% beyond the final frequency (row `stab_fll`: 20%). The
   same step landing inside PHI_DSCH (scratch run, step at 2.046 us): 0.11%, and g = 0.7 from the
   frames that follow. Fix: sibtick_c0 takes its code in only during PHI_DSCH, through one
   minimum transmission gate a bit into the node that drives the bit's switch gates (refreshed
   every frame, transparent while EN is low). Cost: 20 transistors.
4. **Lock-point offset at the fast, cold end.** Bracket bench at ff_hot, -40 C, code 0
   (56.7 MHz, CK64 113 MHz): |V_C - V_R| at mid-INT 2.16 mV, so the lock proof failed and the
   bracket rows had no value there (the CI run of the first cut failed on it). Over INT,
   V_C - V_R went -3.3, -2.0, -1.7 mV (start, middle, end): an offset of about -1.7 mV from the
   integrator's switch charge, and a tail with the time constant of R0 and C_S. Fix: the
   integrator's second cut (loop blocks, failure 10). The same bracket run (`--at temp=-40`):
   56.79 MHz at code 0 with V_C - V_R 0.42 mV, 29.66 MHz at code 511 with 0.23 mV.

5. **The 448 -> 480 step rang with the second-cut integrator.** Its transfer moves nearly all
   of C_S's charge at low CK64 (eta 0.99 at 30 MHz, against ~0.88 in the first cut), so g rose
   where it is largest. Step bench at tt, integrator with C_INT 10.8 um: the frame after the
   448 -> 480 step undershot by 21.8% of the step (row `stab_fll`: 20%), successive frame errors
   alternated with a ratio of -0.33 (g = 1.33), and the last 8 frames spread 0.39%, so that run
   also failed its lock proof. Cause: C_S/C_INT 1.35 chosen for eta ~0.8. Fix: C_INT 12.4 um
   (C_S/C_INT 1.03): the same step at tt now settles in one frame (ratio ~0.01, overshoot 0.02%),
   and the typical step 177 -> 209 settles with a ratio of +0.26 (g 0.74), no overshoot.
6. **No lock proof after a step at ss_cold.** At ss_cold the step runs locked, but their post
   failed: at code 480 a frame is 240 ns, and between the step (2.0 us after EN, the plan's first
   time) and the end of the run (4 us after EN) lay 7 frames after the one the step lands in,
   while the proof needs the last 8 frames settled; at code 209 (171 ns frames) 11 were left, and
   with a frame-to-frame error ratio of +0.22 the last 8 spread 0.071% (proof: 0.05%). Read from
   the frames without the proof (CI run of 2026-12-22, C_INT 12.4 um): 8.7% overshoot at
   448 -> 480, none at 177 -> 209. Fix (the design review, DR11): the code steps 1.2 us after EN
   (tcode = 1.3 us in benches/step.sp, the one place it is set: the post reads the step time
   from the run's code vector). At ss_cold the 448 -> 480 step lands 2 ns into a frame; that frame
   and two more settle and the 8 of the proof follow before the end of the run. Step bench at
   ss_cold, 2026-12-22 (`signoff sim`, schematic, the chosen tolerances): 177 -> 209 0.040%,
   448 -> 480 9.28%, each with its proof (row `stab_fll`: 20%).
7. **The early step read against a loop still creeping.** With the step at 1.2 us after EN, the
   first step run at ss_cold (448 -> 480) read 12.8%: the post took the step's starting frequency
   as the mean of the 4 frames before it, and at ss_cold code 448 those run from 0.36 to 1.30 us,
   while the loop still creeps toward its first lock (16.71, 17.19, 17.24, 17.26 MHz), so the mean
   (17.10 MHz) shrank the step by 30%. Fix: the step starts from the last frame before it
   (scripts/freq.tcl; test case step_creeping): 9.28%, the undershoot of 0.055 MHz against a step
   of 0.59 MHz, as the frames show.
8. **CI failed on a slower machine** (the design review, DR18). Cause: 182 us of whole-loop
   transient at the first cut's tolerances, drift and supply decks of six and four runs in series,
   and signoff's default 30 min time-out. Fix: tolerances at half the cost, command benches that
   run side by side (no more than two runs in series), a shorter trim search, time-outs of six
   times each bench's own run time, and CI's cost printed and held to its budget ("Run time and
   CI").
9. **A trim search too short for its window.** A 1.5 us search run with the first cut's 16-cycle
   window (scripts/trim.tcl) was not settled at the slow corner: at ss, 27 C, the halves of the
   last 16 cycles differed by more than 0.05% until 2.0 us, and a 1.4 us run at tt found code 176
   where the first cut found 177. Cause: the loop's slow tail after its first lock ("Run time and
   CI"). Fix: the last 8 cycles (two frames), a run of 1.6 us: the first cut's code at every
   corner.

### Whole-loop figures

Now (gen and kdist extracted, second-cut front end, refitted kdist at TC1 16 / TC2 4, typical code
178): the `signoff run` of 2026-12-22 in "Run time and CI" (its table gives the figures at every
corner; drift and supply there from 4.1 us runs, CI's 3.1 us runs read within 0.006%). Against the
first cut's CI run (schematic, code 177, TC1 15), kept below: f at tt 32.006 MHz; lock error 0.35 /
0.44 / 1.32 mV (first cut 0.12 / 0.08 / 0.40: at ff_hot it grew with the extraction, inside the
proof's 2 mV; its source, the drawn bias lines or IC's doubled capacitance, is not isolated);
settle 0.671 / 0.943 / 0.586 us; drift 0.084 / 0.180 / 0.419%; supply 0.032 / 0.069 / 0.008%;
stab_fll 0.105 / 0.356 at tt, 0.084 / 6.65 at ss_cold, 0.177 / 0.228 at ff_hot (%, row 20%).

The first cut's CI run (2026-12-22, `signoff run signoff/sibtick.toml` on a clean clone,
schematic; tt at 1.8 V, 27 C, ss_cold ss at 1.62 V, -40 C, ff_hot ff at 1.98 V, 125 C, unless the
row says). Every frequency carries its lock proof.

| bench | figure | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| loop | f_mhz, typical code 177 | `f_typ` 31.904-32.096 MHz at tt | 31.985 | 24.612 | 43.195 |
| loop | verr_mv, largest \|V_C - V_R\| mid-INT, last 32 cycles | `lock` <= 2 mV | 0.124 | 0.083 | 0.396 |
| loop | settle_us, from EN to within 0.2% | `settle` <= 2.5 us | 0.686 | 0.921 | 0.585 |
| loop | power_uw, last 1 us | `power` <= 500 uW at tt | 338.3 | 262.3 | 445.7 |
| bracket | f_code0_mhz at -40 / 125 C | `bracket_code0` >= 33.6 MHz | - | 34.093 / 33.982 | 56.789 / 56.723 |
| bracket | f_full_mhz at -40 / 125 C | `bracket_full` <= 30.4 MHz | - | 16.142 / 16.185 | 29.661 / 29.876 |
| drift | drift_pct, -40..125 C at the corner's 32 MHz code | `drift` <= 0.8% | 0.069 (code 177) | 0.207 (code 19) | 0.394 (code 415) |
| supply | dvdd_pct, 1.62 / 1.98 V against 1.80 V, 27 C | `supply` <= 0.25% | 0.043 | 0.078 (code 19) | 0.011 (code 415) |
| step | overshoot_pct, 177 -> 209 / 448 -> 480 | `stab_fll` <= 20% | 0.013 / 0.022 | 0.040 / 9.28 (step 1.2 us after EN, `signoff sim` of 2026-12-22; failures 6, 7) | 0.060 / 0.033 |

The first cut's drift at each temperature (MHz, -40 / 0 / 27 / 85 / 125 C): tt 31.982 / 31.995 /
31.985 / 31.963 / 31.991; ss_cold 32.740 / 32.739 / 32.716 / 32.656 / 32.649; ff_hot 32.582 /
32.618 / 32.626 / 32.655 / 32.754. The trimmed code comes from one whole-loop run at the typical
code and C0's law with one constant (the trim search), so a trimmed corner lands within 2.3% of
32 MHz, not on it; the drift is taken against its own 27 C value. The fast corner's rise above
85 C (+0.3% from 85 to 125 C then) is the largest term: its causes and the refit are in the bias
section (the review's DR15); with the refit and the extracted core it is +0.28% (32.638 -> 32.730
MHz), and the drift at ff_hot 0.419%.

### Loop gain per corner and code (from block runs)

g = K' V_R (C_S/C_INT) C0/(C0+C_S) eta, with K' from vco_tune, V_R = 0.45 / 0.52 / 0.35 V,
C_S/C_INT = 1.03 (int_xfer, integrator with C_INT 12.4 um), C0 = 5.7 / 4.2 / 8.5 pF (typical /
code 0 / code 511, C_S following the same MIM corner), and eta, the share of the charge moved in
one XFER, from int_xfer at CK64 30, 64 and 125 MHz, taken linearly to each row's CK64.

| corner | code | CK64 (MHz) | K' (1/V) | V_R (V) | C0/(C0+C_S) | eta | g without eta | g |
|---|---|---|---|---|---|---|---|---|
| tt | typical | 64.0 | 1.78 | 0.450 | 0.946 | 0.94 | 0.78 | 0.73 |
| tt | 0 | 86.4 | 1.38 | 0.450 | 0.928 | 0.86 | 0.59 | 0.51 |
| tt | 511 | 42.9 | 2.48 | 0.450 | 0.963 | 0.97 | 1.11 | 1.08 |
| ss_cold | typical | 50.0 | 1.71 | 0.520 | 0.946 | 0.91 | 0.87 | 0.79 |
| ss_cold | 0 | 67.5 | 1.28 | 0.520 | 0.928 | 0.84 | 0.64 | 0.54 |
| ss_cold | 511 | 33.5 | 2.45 | 0.520 | 0.963 | 0.97 | 1.26 | 1.23 |
| ff_hot | typical | 86.0 | 1.92 | 0.347 | 0.946 | 0.89 | 0.66 | 0.58 |
| ff_hot | 0 | 116.1 | 1.44 | 0.347 | 0.928 | 0.81 | 0.48 | 0.39 |
| ff_hot | 511 | 57.6 | 2.60 | 0.347 | 0.963 | 0.96 | 0.90 | 0.86 |

Against the plan's windows (0.6-1.15 at the typical code, 0.3-1.7 at codes 0 and 511): every row
inside but ff_hot at the typical code, 0.58 (V_R and eta lowest there). g falls about 2x from
code 511 to code 0 because K' = (1/f) df/dVCTRL of a near-linear VCO goes as 1/f, and eta rises
as CK64 falls. The whole loop gives g directly, as 1 minus the ratio of successive frame errors
after a code step (step bench, CI run of 2026-12-22): tt 0.74 (177 -> 209) and 1.0 (448 -> 480);
ss_cold 0.78 and 1.14; ff_hot 0.60 and 0.79: within 0.1 of the table everywhere (the table's
last rows are at code 511, the step ends at 480).

### Run time and CI

The first cut's CI (2026-12-22) ran 47 whole-loop transients, 181.9 us of whole-loop transient
in all (loop 3 x 4.1 us; bracket 8 x 4.1, two codes in series at four corner-temperature pairs;
drift 3 x (2.3 + 5 x 4.1) in series; supply 3 x (2.3 + 3 x 4.1) in series; step 6 x 4.1), and took
33 min on one machine (`signoff run` 2002 s for the spec rows, benches in parallel on 8 cores;
the drift decks, six runs in series, set the length). On a machine of the same kind about 2.7
times slower a thread, with seven runs beside each, a 4.1 us run took about 28 min: the loop at
ff_hot and the bracket runs passed signoff's 30 min time-out, and the drift deck could not finish
within its 40 (the design review, DR18). CI may also get 2 cores. So: cheaper runs, no bench with
more than two whole-loop runs in series, time-outs with a margin of six, and CI's cost printed
and held to a budget.

**What a whole-loop run costs.** Device evaluation dominates. ngspice's rusage of the first cut's
tt run (run 4 below, 4.1 us): 81,504 time points (18,410 of them rejected), 3.75 Newton
iterations a point, 2688 equations; matrix load (device evaluation) 74% of the analysis time,
factoring 8-11%, solving 3-4%, truncation-error control 3%. The error control, not the 0.1 ns
step limit, sets the step (accepted steps 65 ps on average): the ring and the phase logic switch
somewhere at every moment. At the operating point, plain Newton fails before gmin stepping finds it.

**Tolerances chosen from runs.** All on the schematic, 2026-12-22, scratch copies of the loop
deck (the same circuit through benches/loop_fixture.spice, typical code 177) unless the row says
`signoff sim`. f is the final frequency (last 32 cycles), spread the lock proof's (last 8 f_frame,
max - min against final), verr the largest |V_C - V_R| at mid-INT; CPU s/us is ngspice's user +
system time over the transient's length, start included. "Alone": no other whole-loop run beside
it, though the machine (8 cores) carried other work (load average given); "side by side": four
whole-loop runs at once; compare only within one group.

| run | corner | setting | f (MHz) | spread (%) | verr (mV) | CPU s/us | how |
|---|---|---|---|---|---|---|---|
| 1 | tt | first cut: Gear, reltol 1e-4, tran 0.1n | 31.98475 | 0.0029 | 0.124 | 199.5 | alone, `signoff sim`, 4.1 us, load 0.7-5.9 |
| 2 | tt | reltol 2e-4, noopiter, KLU, tran 0.2n | 31.97814 | 0.0148 | 0.145 | 172.2 | alone, `signoff sim`, 4.1 us, load 5.4-3.5 |
| 3 | tt | chosen: reltol 2e-4, vntol 1e-5, abstol 1e-11, noopiter, KLU, tran 0.1n | 31.98547 | 0.0105 | 0.133 | 95.4 | alone, `signoff sim` (the loop bench), 4.1 us, load 5.5-1.9 |
| 4 | tt | first cut | 31.98475 | 0.0029 | 0.124 | 183.4 | alone, 4.1 us, load 1.8-7.1 |
| A | tt | first cut | 31.98280 | 0.026 | 0.117 | 228 | side by side (A-D), 2.1 us, load ~9 |
| B | tt | reltol 2e-4 | 31.98394 | 0.032 | 0.116 | 173 | side by side (A-D) |
| C | tt | reltol 2e-4, noopiter, KLU | 31.98425 | 0.033 | 0.116 | 145 | side by side (A-D) |
| D | tt | C with tran 0.2n | 31.97733 | 0.035 | 0.111 | 141 | side by side (A-D) |
| C' | tt | C again | 31.98425 | 0.033 | 0.116 | 125 | side by side (C'-G), 2.1 us, load ~7 |
| E | tt | C with trtol 14 | 31.98663 | 0.031 | 0.137 | 110 | side by side (C'-G) |
| F | tt | C with chgtol 1e-13 | 31.96897 | 0.029 | 0.261 | 93 | side by side (C'-G) |
| G | tt | C with vntol 1e-5, abstol 1e-11 (the chosen one) | 31.98334 | 0.036 | 0.124 | 118 | side by side (C'-G) |
| 5 | ss_cold | first cut | 24.61167 | 0.0028 | 0.083 | 185.4 | 4.1 us, four at a time, load 7-10 |
| 6 | ss_cold | chosen | 24.61218 | 0.0055 | 0.090 | 109.3 | same group |
| 7 | ff_hot | first cut | 43.19480 | 0.0072 | 0.396 | 233.7 | same group |
| 8 | ff_hot | chosen | 43.19860 | 0.0023 | 0.391 | 147.3 | same group |
| 9 | ss_cold at 125 C | first cut | 24.60005 | 0.0018 | 0.041 | 145.8 | same group |
| 10 | ss_cold at 125 C | chosen | 24.59758 | 0.0025 | 0.039 | 97.6 | same group |
| 11 | ff_hot at -40 C | first cut | 43.12149 | 0.0056 | 0.289 | 257.1 | same group |
| 12 | ff_hot at -40 C | chosen | 43.11946 | 0.0128 | 0.309 | 168.0 | same group |

(The 2.1 us runs' spread holds the loop's slow tail, below; the 4.1 us runs' is the proof's.)
The rule for "the same lock": f within 0.01% of the first cut's at every corner and both
temperature ends (a fifth of the proof's 0.05% spread, a fifteenth of a code, 4% of the supply
row's 0.25%), spread and verr inside the proof with the same margin, settling unchanged. The
chosen setting moves f by +0.0023% (tt), +0.0021% (ss_cold), +0.0088% (ff_hot), -0.0100%
(ss_cold at 125 C) and -0.0047% (ff_hot at -40 C); settle_us is the same to 1 ns at each;
the largest spread is 0.0128% and verr moves by at most 0.02 mV. Rejected: tran 0.2n (f -0.02%:
the step limit matters around the charge window, though it saves only 3%); chgtol 1e-13 (-26%,
but f -0.05% and verr doubled: C0's charge sits under that tolerance); trtol 14 (-12%, f
+0.012%); bypass=1 (-25%, f moved 0.04%: the kit notes' run). noopiter and KLU (-16% together
here) cost nothing in f: noopiter goes straight to gmin stepping at the operating point, where
plain Newton failed anyway.

**Cost a microsecond, before and after, alone on one thread** (runs 1, 3, 4: the same 4.1 us
deck on this machine, `signoff sim` or its scratch copy): 199.5 and 183.4 s/us at the first
cut's tolerances, 95.4 s/us at the chosen ones: 48-52% of the first cut's cost, against the goal
of at most 65%. This machine was shared with other work (load averages above), and its first-cut
run took 13.6 min where the kit notes' machine took 5.5 min, so only the ratios carry over. Side
by side at the other corners (runs 5-12): 59% at ss_cold, 63% at ff_hot, 67% at ss_cold at 125 C,
65% at ff_hot at -40 C (these groups ran four at a time on a machine loaded to 7-10, so their ratios scatter).

**The loop's slow tail.** After the first lock (0.69 us from EN at tt) the frequency still creeps:
at tt the code that C0's law gives from the last 8 cycles goes 176.44, 176.54, 176.64, 176.67,
176.67 for runs ending 1.2, 1.3, 1.6, 2.0, 2.3 us (first cut's tolerances; the chosen ones within
0.03 code), about +0.03% of f over 1 us, and at ss (27 C, 1.62 V) 18.72 -> 19.06 from 1.5 to
2.3 us (+0.05%). It lies inside the settle row's 0.2% band. Its source is not found yet (the
bias or the integrator); it is what sets how short the trim search can be.

**The trim search** (drift and supply benches, scripts/trim.tcl): one run at code 177 (drift: 27 C
and the corner's supply; supply: 1.80 V and 27 C), f over its last 8 output cycles (two frames),
code = (kc0 + 177) f / 32 MHz - kc0 with kc0 = 507, rounded, clamped to 0..511; the run fails if
the two halves of the window differ by more than 0.05% (a third of a code). Runs of 2.3 us at the
chosen tolerances, read at shorter lengths (code, unrounded, halves):

| corner, conditions | 1.5 us | 1.6 us | 2.3 us (first cut's length) | CI's code (first cut) |
|---|---|---|---|---|
| tt, 27 C, 1.80 V (run 3) | 177 (176.62) | 177 (176.65, 0.005%) | 177 (176.72) | 177 |
| ss, 27 C, 1.62 V (drift) | 19 (18.72, 0.050%) | 19 (18.84, 0.030%) | 19 (19.06) | 19 |
| ss, 27 C, 1.80 V (supply) | 19 (19.05) | 19 (19.17, 0.022%) | 19 (19.29) | 19 |
| ff, 27 C, 1.98 V (drift) | 415 (415.28) | 415 (415.28, 0.004%) | 415 (415.34) | 415 |
| ff, 27 C, 1.80 V (supply) | 415 (414.85) | 415 (414.87, 0.002%) | 415 (414.88) | 415 |

With the first cut's window of 16 cycles, the ss runs are not settled before 2.0 us (halves
0.05-0.3% apart), and a 1.4 us tt run finds 176. The search run is 1.6 us (1.5 us from EN), with
the 8-cycle window: the same code as 2.3 us at every corner, 0.7 us less a search. CPU of the
2.3 us runs (four at a time, load 3-8): ss 211 and 227 s, ff 352 and 344 s.

**CI's whole-loop runs now** (scripts/loopruns.tcl starts a command bench's runs side by side,
one ngspice thread each, and waits for all; any failed run fails the bench):

| bench | runs a corner | runs in series | whole-loop us |
|---|---|---|---|
| loop | 1 x 4.1 (deck) | 1 | 3 x 4.1 = 12.3 |
| bracket | codes 0 and 511 side by side, at ss_cold and ff_hot, -40 and 125 C | 1 | 8 x 4.1 = 32.8 |
| drift | search 1.6, then -40, 0, 27, 85, 125 C side by side (3.1 us each) | 2 | 3 x (1.6 + 5 x 3.1) = 51.3 |
| supply | search 1.6, then 1.62, 1.80, 1.98 V side by side (27 C, 3.1 us each) | 2 | 3 x (1.6 + 3 x 3.1) = 32.7 |
| step | 178 -> 210 and 448 -> 480 side by side | 1 | 6 x 4.1 = 24.6 |
| all | 47 runs | 2 | 153.7 |

With the model-agreement bench's 3 x 4.1 us still to come, 166.0 us against the budget of 190 us.
The drift and supply runs were 4.1 us until the extracted core doubled a run's cost (below); they
are now 3.1 us, from the runs of 2026-12-22 in the next paragraph but one.

**How long the trimmed runs must be.** Each of the 24 drift and supply runs of the `signoff run` of
2026-12-22 below (4.1 us, extracted gen and kdist) was read again by scripts/freq.tcl cut at 2.6
and 3.1 us: a shorter run of the same deck is the same simulation up to its end (same step limit
and breakpoints), so the cut files are what the shorter runs give. At 3.1 us every run passes the
lock proof, the last 8 frames within 0.019% at most (supply at ff_hot, 1.62 V; limit 0.05%), and
f lies within 0.006% of the 4.1 us figure (drift_pct moves by under 0.01 points at every corner).
At 2.6 us all five ss_cold drift runs fail the proof (spread 0.053-0.105%: the slow corner's
creep after the first lock). The bracket runs stay 4.1 us: at ss_cold code 511 (16 MHz, 250 ns
frames) the proof fails at 3.1 us (0.45-0.81%) and passes at 4.1 us; code 0 at ss_cold 125 C fails
at 2.6 us. The loop and step runs keep 4.1 us (the settle figure, the datasheet curves, and 8
frames after the step at ss_cold's code 480).

**The benches, each run once** (`signoff sim signoff/sibtick.toml BENCH --corner C`, schematic,
chosen tolerances, 2026-12-22; wall time of the bench, CPU time of each run; machine load 2-6):

| bench | corner | figures | wall | CPU a run (s) |
|---|---|---|---|---|
| loop | tt | f 31.98548 MHz, settle 0.686 us, verr 0.133 mV, power 338.4 uW | 6.5 min | 389 |
| bracket | ff_hot at -40 C | code 0 56.78689 MHz, code 511 29.66328 MHz (first cut's CI: 56.789, 29.661) | 11.0 min | 659, 441 |
| step | ss_cold | 177 -> 209 0.040%, 448 -> 480 9.28% | 5.3 min | 317, 281 |
| step | tt | 177 -> 209 0.055%, 448 -> 480 0.184% (first cut, steps at 2.0 us: 0.013, 0.022) | 5.6 min | 298, 333 |
| supply | tt (27 C) | code 177; 31.972 / 31.985 / 31.998 MHz at 1.62 / 1.80 / 1.98 V; dvdd_pct 0.0406 (first cut's CI: 0.043) | 8.0 min | 143 (search), 318-333 |
| drift | tt | code 177; 31.982 / 31.996 / 31.985 / 31.965 / 31.992 MHz at -40 / 0 / 27 / 85 / 125 C; drift_pct 0.0634 (first cut's CI: 0.069) | 14.0 min (four at a time) | 166 (search), 296-429 |

(The drift run held four runs at a time, SIBTICK_JOBS=4, to share the machine; in CI its five
start together.) Not run with the chosen tolerances: loop at ss_cold and ff_hot as benches (their decks' runs 6 and 8 above are the same
circuit and deck), bracket at its other three pairs, step at ff_hot, drift and supply at ss_cold
and ff_hot; CI runs them.

**With the extracted core: the cost doubles.** The first CI run with sibtick_gen and sibtick_kdist
extracted in every bench (2026-12-22) took 79.8 min of wall time and 36,945 s of ngspice CPU over
133 runs, for the same 177.7 us of whole-loop transient (the schematic CI before it: 33 min). Measured
the same way before and after, on one thread of an otherwise idle machine (load below 0.2), with a
scratch deck of 0.6 us of the loop bench (EN at 0.1 us; the chosen tolerances; `signoff sim` at tt,
with and without `--schematic`, one after the other):

| core | CPU (s) | time points (rejected) | Newton iterations | equations | load time (s) | factor time (s) |
|---|---|---|---|---|---|---|
| schematic | 30.5 | 8689 (1171) | 30,310 | 2912 | 10.6 | 3.9 |
| gen and kdist extracted | 60.9 | 8709 (1169) | 30,314 | 4837 | 20.9 | 7.2 |

(time points to factor time from ngspice's `rusage all` in copies of the two run folders, run
side by side). The step control and the Newton loop do not change: the cost is the devices.
signoff's extraction writes every drawn unit as its own device (no parallel merge), so
sibtick_kdist comes back as 422 MOS (its schematic: 61 instances with m) and sibtick_gen as 119
devices with 336 capacitors; every BSIM4 instance adds its internal nodes and is evaluated at every
iteration, although kdist's currents do not move once the loop runs. With one cell swapped back to
its schematic (copies of the extracted run's cells, two runs side by side): extracted kdist with
gen's schematic 54.3 s, so kdist is about 80% of the increase. The other swap (extracted gen with
kdist's schematic) took 100.6 s: with no drawn capacitance on VBP, VBT and VCAS from kdist, the
bias lines are lighter than in either whole netlist; it was not looked into further. A microsecond of the whole loop now costs about what the first cut's did
on the schematic (the chosen tolerances took it to 48-52%, the extraction doubles it), against the
goal of at most 65%.

What would take it back, and why it is not done here: kdist's 175 unit positions (159 units and 16
dummies, lvt 2/8) and their 175 cascodes (148 and 27 dummies) are the matching that the ratio
I_C/I_R needs; the cascodes carry no matching and could be a few wide devices outside the array
(about 160 devices fewer, an estimated 17% of a run's cost by the load-time figures above), at the
price of drawing kdist a third time. The units cannot merge without changing the unit counts that
set the TC (6 / 64 / 9.5 / 58.375). Cutting the run lengths of the bracket, drift and supply runs
is the other lever (below).

**Time-outs.** Each whole-loop bench's `minutes` is at least six times its own run time on this
machine in a `signoff run` of every bench at once, as CI makes it, with gen and kdist extracted
(2026-12-22, the run whose figures follow; the machine also carried the crossings' runs, load 22-27
on 8 cores, so these times are long): loop 35.9 min at ff_hot -> 220; bracket 63.4 min at ff_hot,
-40 C (code 0, CK64 113 MHz) -> 390; drift 73.3 min at ff_hot (runs of 4.1 us then) -> 450;
supply 69.2 min at ff_hot -> 420; step 54.0 min at tt -> 330. The first cut's CI had a 4.1 us run
take 5.5 min on the kit notes' machine and 28 min on the slower one with seven beside it: a factor
of 5, inside the margin of six.

**The run of 2026-12-22 on this machine** (`make test` in the working tree at the commit before
the 3.1 us runs, after the first CI run with the extracted cells failed on the c0 rows; not a clean
clone; the crossings ran beside it). Whole-loop figures, extracted gen and kdist, typical code 178:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop: f (MHz), settle (us), verr (mV), power (uW) | 32.0057, 0.671, 0.347, 339.6 | 24.6194, 0.943, 0.444, 262.6 | 43.2537, 0.586, 1.316, 448.9 |
| drift: code, f at -40 / 0 / 27 / 85 / 125 C (MHz), drift_pct | 178; 31.985 / 32.007 / 32.006 / 31.996 / 32.033; 0.084 | 20; 32.768 / 32.772 / 32.752 / 32.696 / 32.693; 0.180 | 417; 32.535 / 32.582 / 32.593 / 32.638 / 32.730; 0.419 |
| supply: f at 1.62 / 1.80 / 1.98 V (MHz), dvdd_pct | 31.996 / 32.006 / 32.016; 0.032 | 32.752 / 32.770 / 32.793; 0.069 | 32.589 / 32.591 / 32.593; 0.008 |
| step: 178 -> 210 / 448 -> 480 overshoot (%) | 0.105 / 0.356 | 0.084 / 6.65 | 0.177 / 0.228 |
| bracket: code 0 / 511 at -40 C; at 125 C (MHz) | - | 34.199 / 16.155; 34.103 / 16.211 | 56.915 / 29.670; 56.894 / 29.883 |

CPU of a run (ngspice, s) in that run, up to 25 whole-loop runs at once on 8 cores: 908-1043 a
loop run, 673-1644 a bracket run (the most at ff_hot, -40 C, code 0), 906-1105 a drift run,
974-1057 a supply run, 830-1014 a step run, 292-428 a trim search. The signoff verdict: SIGNOFF
OPEN sibtick (every failed item pending: the SAR, model and flow rows, c0_step at ss_cold), SIGNOFF
PASS sibtick_gen and sibtick_kdist.

**The CI run with the 3.1 us runs.** CI run of 2026-12-22 on a clean clone: 111.5 min of wall time, 43825 s of ngspice CPU over 139 runs, 153.7 us of whole-loop transient in 47 runs, longest chain 2; verdicts: SIGNOFF OPEN sibtick; SIGNOFF PASS sibtick_gen; SIGNOFF PASS sibtick_kdist (the machine also ran four of the crossings' whole-loop runs, at lower priority, for its first hour).

**The CI run with the model and the calibration logic.** CI run of 2026-12-22 on a clean clone of
commit 8fcf969, the machine otherwise idle: exit 0, 111.6 min of wall time, 43662 s of ngspice
CPU over 265 runs, 163.0 us of whole-loop transient in 50 runs (the agree bench's three runs of
3.1 us added), longest chain 2; verdicts SIGNOFF OPEN sibtick (43 of 44 spec items passed, the
one failure, c0_step at ss_cold, pending; faults 3 of 3 caught), SIGNOFF PASS sibtick_gen and
sibtick_kdist. The spec rows took 89 min (5345 s), the faults 21 min (1287 s): the planted C0
fault reruns the cal bench at every corner and sample (60 parameter runs of 45-65 s), and signoff
ran the three faults side by side with two runs at a time each, so after the two short faults
ended the C0 fault ran on two of the eight cores. A cal bench's parameter run took 64 s of CPU
in the spec phase (tt, sample 1, machine loaded); by part: the charge window 32 s, C0 10 s, the
VCO 7 s, the bias 5 s, the transfer 3 s, the OTA offset 1 s (scratch runs of that sample's parts
one by one, with this CI run beside them on the machine). Two earlier starts of this CI failed within minutes and ran nothing
of the benches: an apostrophe inside the FLOW_HOME check of .ci/run, and the cal and agree
figures' test cases named *.log, which .gitignore leaves out of the commit (renamed *.out). On a
machine 2.7 times slower a thread this run would pass 120 min (not measured); cheaper parameter
runs (the window part) and the C0 fault's share of the cores are where time is to be found.

**CI's cost, printed.** Every deck ends with `shell tclsh $ROOT/scripts/ngcpu.tcl`, which prints
the CPU time and the start and end of the ngspice process that runs it (from /proc; ngspice's own
rusage gives wall time only in this build). At the end of .ci/run, scripts/cicost.tcl reads every
run that signoff left under build/signoff/CONFIG/ and prints CI's wall time, the ngspice CPU time
summed over the runs, the whole-loop transient summed over the runs (from each deck's tran lines,
where the deck holds sibtick_core) and the longest chain of whole-loop runs in series (runs of a
command bench whose times do not overlap; a deck's transients run in series). It fails CI when a
run's log is missing or unreadable (the sums are then printed as short, never as complete), when
the whole-loop transient passes 190 us, or when a chain passes two runs.

## Bias blocks: sibtick_gen, sibtick_kdist, and the K-fit

One mismatch run: kdist_temp, 10 samples at tt.

### What the blocks are

**sibtick_gen.** Q1 (x1) and Q2 (x5, five instances) pnp_05v5_W3p40L3p40, with three dummies
(QD1-3, every terminal on VSS) so that the drawn 3 x 3 array is a common centroid. A unit is an lvt PMOS
2/8 at ~0.56 uA (I_P/4); every branch is 4 (or 1) units with a cascode of lvt 2/2 a unit at VCAS,
exactly as kdist builds its outputs, so generator and kdist units sit at the same drain voltage.
Start-up: a latch (XN, YN) that powers up set: while XN is high, MSU5-7 pull VBP, VBT and VCAS
down; two NMOS in series on the bias diodes VBN and VBM (real current in both branches) pull XN
below the lvt pull-up MSU2, YN rises and turns MSU2 off: no static current once started.
OTA_P (NMOS-lvt 16/4 pair, each side two 8/4 halves for a common-centroid layout; lvt mirror load
2/16, tail I_P/4) forces V(A) = V(E1): dVBE on
R_BP = 2 units of res_high_po 0.69/18.7 (~18.7 kOhm), I_P = 2.26 uA at 27 C tt. OTA_C (pair 8/4,
load 1/8, tail I_T/4) forces V(B) = V(E1): VBE on R_BC = 32 units + the TC2 trim, I_T = 2.29 uA at
code 4 (its pair 8/4 as two 4/4 halves a side). The OTA loads run at the units' current density, so VBP and VBT sit where the units need
them and the OTAs have no systematic offset. VCAS: lvt diode 0.6/20 fed by I_T/4.

**sibtick_kdist.** Outputs built from the generator's unit, cascoded (lvt 2/2 a unit):
I_R = 6 I_P/4 + 64 I_T/4 (40.0 uA), I_C = 9.5 I_P/4 + 58.375 I_T/4 + TC1 trim (40.0 uA at code 16,
the refit of the review's DR15 below; the fractions are stacks of 2, 4 and 8 units: MCH1-2 1/2
PTAT, MCT1-4 1/4 CTAT, MCE1-8 1/8 CTAT; the first cut had 9.75 and 58.25 at code 15), IB_INT = 4
I_P/4 (2.25 uA), IB_V2I = 4 I_T/4 (2.29 uA). Typical codes TC1 16, TC2 4.
TC1 trim: 5 PTAT bits of 1, 2, 4, 8, 16 x lvt 0.65/20 (0.137 unit each), switched into I_C by
standard-Vt PMOS. EN steers each cascode drain between its output (NMOS switch, or a transmission
gate for the IB outputs, which sit at 0.4-1.2 V) and VSS.

Transistor count: sibtick_gen 41 MOS instances (65 devices with multiplicity), 9 PNP (3 dummies),
43 res_high_po (2 dummies at the ends of the resistor array), 2 MIM; sibtick_kdist 61 MOS instances
(426 devices with multiplicity, 49 of them dummies for the drawn arrays).

**Frozen.** With the refit below, sibtick_kdist's schematic is final for layout: unit counts
6 / 64 / 9.5 / 58.375, 70 cascodes a 40 uA output, TC1 trim 0.137 unit a bit.

### Figures

Runs of 2026-12-22 (schematic), with the refitted kdist at TC1 16, TC2 4 and the core's wire loads
on VBP, VBT and VCAS (the first cut's figures, at TC1 15, in the CI run of the same day; where a
figure moved it is given). The generator's OTA pairs were split into halves and its dummies added
after these runs; the reruns after that change are in "Drawn cells: sibtick_gen".

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gen_loop | pm_ptat_deg | 87.0 | 87.0 | 86.9 |
| gen_loop | pm_ctat_deg | 79.2 | 72.6 | 84.5 |
| gen_loop | ugf_ptat_khz / ugf_ctat_khz | 62 / 385 | 61 / 632 | 64 / 175 |
| gen_loop | err_ptat_mv / err_ctat_mv | 0.027 / 0.086 | 0.033 / 0.064 | 0.045 / 0.141 |
| gen_start | i_min_ua (I_P, I_T 100 us after a 1 ms ramp) | 2.26 | 1.61 | 1.85 |
| gen_start | idd_gen_ua (generator, started) | 9.62 | 8.25 | 11.39 |
| kdist_temp | ir_27_ua / ic_27_ua | 40.02 / 39.99 | 35.78 / 35.69 | 46.09 / 46.12 |
| kdist_temp | ratio_27 (I_C/I_R, typical codes; row at tt 0.998..1.002) | 0.9991 (first cut 0.9989) | 0.9975 | 1.0007 |
| kdist_temp | drift_pct ((I_C/I_R)/R0, -40..125 C, C0 flat) | 0.074 (0.082) | 0.117 (0.123) | 0.119 (0.100) |
| kdist_temp | f_m40 / f_85 / f_125 (f(T)/f(27)) | 0.99981 / 0.99926 / 1.0004 | 1.0001 / 0.99885 / 0.99957 | 0.99946 / 0.99969 / 1.0012 |
| kdist_temp | vr_m40_v / vr_27_v / vr_125_v | 0.507 / 0.448 / 0.355 | 0.512 / 0.452 / 0.359 | 0.502 / 0.444 / 0.352 |
| kdist_en | settle_ns (frame-averaged I_C/I_R to 0.05% after EN, the front end behind it) | 34.2 | 36.0 | 36.0 |
| kdist_en | ic_max_en_v / ic_max_v (IC from EN to the first CK64 edge / to 3 us) | 0.494 / 0.525 | 0.555 / 0.609 | 0.415 / 0.524 |
| kdist_en | dvbp_mv / dvbt_mv (largest excursion after EN) | 0.012 / 0.013 | 0.007 / 0.015 | 0.024 / 0.014 |
| kdist_en | idd_standby_ua / idd_on_ua (gen + kdist) | 94.2 / 93.6 | 94.3 / 93.8 | 87.6 / 87.1 |
| kdist_rout | rout_ir_mohm / rout_ic_mohm (0..0.6 V) | 134 / 137 | 82 / 88 | 75 / 71 |
| kdist_rout | cout_ic_ff at 0.45 V / 0.6 V (I_C output's capacitance) | 93.9 / 96.7 | 100.2 / 117.3 | 87.7 / 89.3 |

kdist_temp and gen_temp now take R0 from sibtick_rc (two 1.41/23.1 segments), not one 1.41/46.5:
the first cut's R0 had two heads where the cell has four, and its TC was 0.11% off at 125 C. The
first cut's kdist_en held IC at 0.3 V (8.9 / 8.8 / 8.8 ns); it now runs the real front end behind
IC (the review's DR13: failure 18 of the front end).

Mismatch, kdist_temp at tt, 10 samples (refitted kdist, TC codes fixed at 16 / 4, 2026-12-22):
drift_pct 0.061..0.130% (stretch row bias_ratio_drift_mismatch: 0.5%), ratio_27 sigma 0.35%, I_R
sigma 0.33 uA (the first cut: 0.065..0.137%, 0.27%, 0.35 uA). Supply, kdist_temp at tt: ratio_27 0.99889 at 1.62 V and at 1.98 V.

### Mismatch: the model's inputs

Block runs with the kit's mismatch, fixed seeds (signoff's samples 1..N at tt), on the extracted
gen and kdist; `signoff run` of the spec rows without the whole-loop benches, 2026-12-22 (the
figures that CI prints as stretch rows are the same runs):

| block | figure | samples | mean | sigma | range |
|---|---|---|---|---|---|
| sibtick_gen, OTA_P | input offset vos_ptat_mv (V(A) - V(E1), signed) | 20 | -0.57 mV | 1.19 mV | -2.45 .. 1.24 mV |
| sibtick_gen, OTA_C | input offset vos_ctat_mv (V(B) - V(E1), signed) | 20 | 0.42 mV | 1.59 mV | -2.77 .. 3.22 mV |
| sibtick_gen | pm_ptat_deg / pm_ctat_deg | 20 | 86.9 / 76.7 | 0.27 / 0.31 | 86.5 .. 87.3 / 75.8 .. 77.2 |
| sibtick_kdist | I_R at 27 C (ir_27_ua) | 10 | 39.97 uA | 0.25 uA (0.62%) | 39.43 .. 40.32 |
| sibtick_kdist | I_C at 27 C (ic_27_ua) | 10 | 39.86 uA | 0.28 uA (0.71%) | 39.21 .. 40.16 |
| sibtick_kdist | I_C/I_R at 27 C (ratio_27): the mirrors' mismatch | 10 | 0.99723 | 0.00248 (0.25%) | 0.99332 .. 1.00021 |
| sibtick_kdist | drift of (I_C/I_R)/R0, -40..125 C, at the typical TC codes | 10 | - | - | 0.068 .. 0.143% |

The OTA offsets add to the voltages that set the currents: OTA_P's to dVBE across R_BP (about
42 mV, kT/q ln 5 at 27 C), so its 1.19 mV sigma is a 2.8% sigma of I_P; OTA_C's to VBE across R_BC
(about 0.65 V), so its 1.59 mV is 0.25% of I_T. Both are common to I_R and I_C; what they move is
the PTAT share and so TC1, which the TC1 code (pins, 0.137 unit a bit) can take back per part;
the model draws them per sample. The I_C/I_R sigma is what the one-point trim of C0 calibrates out at
27 C; its part that varies with temperature is the drift row above. The c0 bench's 20 samples
(row c0_step_mismatch) give each sample's C0 table for the model.

Crossings run once (bench, corner, --at): gen_start at ss_cold --at temp=125: i_min 1.44 uA;
gen_start at ff_hot --at vdd=1.62: 1.85 uA; gen_loop at ff_hot --at vdd=1.62: pm 87.2 / 83.6 deg,
at ss_cold --at temp=125: 87.0 / 82.6 deg; kdist_rout at ss_cold --at temp=125: 94 / 90 MOhm, at
ff_hot --at vdd=1.62: 59 / 52 MOhm; kdist_en at ff_hot --at vdd=1.62: 9.4 ns. The start-up was
also run (scratch copies of the gen_start deck) with 10 us, 100 us and 10 ms ramps at tt, ss_cold,
ff_hot, ss_cold at 125 C and tt at 125 C: both branches up every time.
Passives against transistors (ss with low R) was not run: `--at` does not reach the R corner.

The loop benches open each loop at its OTA by two AC current injections (gen_loop.sp says how):
the OTA output and the units' gates are one net inside the cell, so a series L cannot be put
between them from a bench; the two injections give the return ratio at the OTA without changing
the circuit. Checked once at tt against Middlebrook's double injection at a 0 V source put between
the OTA outputs and the gates in a copy of the cell: PM 89.7 / 77.2 deg there against 89.3 / 78.1
deg (with the earlier OTA_P 8/4); below crossover the two differ, so no low-frequency gain is
printed.

### K-fit (scripts/kfit.tcl)

Run (2026-12-22):

    tclsh scripts/kfit.tcl -c0 tt=tests/cases/kfit/c0_temp_tt.txt \
      -c0 ss_cold=tests/cases/kfit/c0_temp_ss_cold.txt -c0 ff_hot=tests/cases/kfit/c0_temp_ff_hot.txt \
      -kappa tt=0.023 -kappa ss_cold=0.029 -kappa ff_hot=0.019 \
      tt=tests/cases/kfit/gen_temp_tt.txt ss_cold=tests/cases/kfit/gen_temp_ss_cold.txt \
      ff_hot=tests/cases/kfit/gen_temp_ff_hot.txt

Inputs: the gen_temp runs at tt, ss_cold and ff_hot, now with sibtick_rc's own R0; C0(T) of the c0
bench at each corner's 32 MHz code (177, 19, 415: the drift deck's codes), each corner with its
own; k = C_IC/C0, the window term that follows I_C/I_R (front end, rc figures): C_IC from
rc_window's slope times I_C (125 / 138 / 118 fF, less 1.6% for kdist_out), over C0 at the code.
The fit tracks (u + k)/(1 + k), u = R0 C0 normalised at 27 C, and judges every drift with
f ~ r (1 + k (r - 1))/u; the fixed PTAT part is set once so that the typical TC1 code sits at the
middle of the trim (at the design TC2 code), the CTAT part in eighth units.

| output | refit | first cut (C0 flat, one-segment R0, no k) |
|---|---|---|
| PTAT share of I_R, of I_C at 27 C (a, b) | 0.0897, 0.1708 | 0.0871, 0.1697 |
| K_RP, K_RC, K_CP, K_CC (in I_P, I_T) | 1.589, 15.903, 3.027, 14.486 | 1.543, 15.949, 3.007, 14.505 |
| units: N_RP, N_RC, N_CP, N_CC | 6, 64, 9.5, 58.375 | 6, 64, 9.75, 58.25 |
| typical TC1 code, TC2 code | 16, 4 | 15, 4 |
| drift of the exact fit / of the realised mirrors (model) | 0.085% / 0.065% | 0.083% / 0.068% |
| f(T)/f(27) - 1 at -40 / 85 / 125 C, tt (model) | -0.010 / -0.064 / +0.046% | |
| I_C/I_R at 27 C (model) | 0.9998 | 0.9996 |
| TC1 step, range from the typical code | 10.5 ppm/K, -173 / +152 ppm/K | 10.2 ppm/K, -158 / +158 ppm/K |
| ss_cold, ff_hot best codes with these mirrors | (17, 4), (15, 4) | (15, 3), (14, 0) |
| drift at the typical codes: ss_cold, ff_hot (model) | 0.136%, 0.148% | 0.079%, 0.066% |
| f(T)/f(27) - 1 at -40 / 85 / 125 C: ss_cold; ff_hot (model) | +0.069 / -0.131 / -0.067%; -0.074 / -0.007 / +0.148% | |

The corners' drifts grow because C0's TC now differs by corner (code 19 at ss_cold has the most
off units, +0.26% from 27 to 125 C; code 415 at ff_hot the fewest, +0.03%), which one pair of
typical codes cannot follow. Without C0(T) and k, the same generator runs give TC1 14, TC2 2 and
a range of -149 ppm/K below the typical code (the first cut's mirrors): the refit moved the fixed
PTAT part by 1/4 unit and the CTAT part by 1/8. The transistor bench (kdist_temp, C0 flat) gives
0.074% at tt (0.082% in the first cut), ratio_27 0.9991.

**TC2 trim.** R_BC = 32 + (7 - code)/4 units: a step of 1/4 unit (0.76% of I_T), range 5.0% of
I_T. With C0's code-dependent TC in the fit the corners' optimal PTAT share of I_R spans
a = 0.0862..0.0958 (ss_cold the highest, for its C0 at code 19), which needs an I_T range of 11.8%,
2.4 times what the trim gives (the first cut's fit, C0 flat, needed 3.0%). The trim is a per-part
knob (a two-point TC trim is later work); the drift row is judged at the typical codes, where the
model gives 0.065 / 0.136 / 0.148% and the specification 0.8%. The generator's TC2 segments of R_BC
(sibtick_gen) would have to span about 12% of I_T for the trim to reach every corner's optimum: a
change to sibtick_gen, which is not made here. The TC2 code moves the drift at tt by up to 0.04%
now (0.060 to 0.097% over the eight codes at the best TC1), so the script's 0.002 %-point
tolerance for "equal" TC2 codes still picks; the design code 4 was kept by centring the fixed PTAT
part at it.

### The fast corner's rise above 85 C (the design review, DR15)

Case: in the drift deck (CI run of 2026-12-22, first cut) the fast corner at its 32 MHz code 415
read 32.655 MHz at 85 C and 32.754 MHz at 125 C, +0.30%, while C0 grows with temperature (lowers
f). Block runs at ff_hot, 85 against 125 C (2026-12-22, schematic; "scratch" marks a modified
copy of a deck), each term as its share of the frequency change:

| term | run | 85 C -> 125 C | share of f |
|---|---|---|---|
| bias, (I_C/I_R)/R0 with the fit's one-segment R0 | kdist_temp (first cut) | f/f27 0.99957 -> 1.00100 | +0.143% |
| the same, K-fit model on gen_temp (tt / ss_cold / ff_hot) | kfit.tcl | | +0.11 / +0.10 / +0.12% |
| R0 of the cell (two segments, four heads) against one 1.41/46.5 | scratch R(T) run, tt and ff_hot alike | ratio 0.99936 -> 0.99885 | +0.05% |
| C0 at code 415 (the off units' junctions) | c0 at 85 and 125 C | 6371.19 -> 6372.43 fF | -0.02% |
| V_C held to mid-INT after the charge (MDS's leakage) | scratch vchold (rc + c0, code 415) | -9 -> -45 ppm | -0.004% |
| the rc's window at lock, I_C = I_R | scratch rcx (rc alone) | +19.5 -> +20.7 ps | +0.003% |
| the window term at the loop's I_C/I_R (1.033 -> 1.062) | scratch rcx with I_C scaled, first cut / this cut | -0.6 -> +35.1 / +56.1 -> +89.1 ps | +0.07% |
| integrator, lock-point offset at the end of INT, CK64 64 MHz | scratch int_xfer (64 MHz only) | -0.30 -> -0.08 mV | -0.055% |

Leakage off VC through the 10 um discharge switch and off the floating plates (the first suspects)
is not the cause: both lower the frequency, and both are small at 125 C (the c0 bench's C(415)
and the vchold droop include them). The block terms add up to about +0.19%; they name three
causes, all in the fit or beside it: the K-fit's own residual curvature at the hot end (present at
every corner), its R0 (the bench's single segment had two heads fewer than the cell), and the
window term through IC's capacitance that follows I_C/I_R (not in the fit). C0's junction TC,
which the pending item kfit_c0_tc would have added at the typical code, is small at ff_hot's code
415 (+0.03% over 27..125 C against +0.26% at ss_cold's code 19): fitted at the typical code it
would have pushed ff_hot the wrong way, as the review said. Mend at the cause: the fit now takes the
cell's R0 (gen_temp), each corner's C0(T) at its own code and the window term (k), and kdist is
refitted (above).

Whole-loop check (two runs, scratch copy of the loop deck at ff_hot, code 415, TC1 16, TC2 4, the
second-cut front end and refitted kdist, `--at temp=85,125`): 32.671 MHz at 85 C, 32.761 MHz at
125 C, +0.275% (lock proof met, verr 0.38 and 0.68 mV). The K-fit model predicts +0.155% for the
bias at ff_hot (the fit's curvature there); the rest sits in the loop's lock point: V_C - V_R at
the end of PHI_CH (mean of the last 1.5 us) -0.62 mV at 85 C and -0.83 mV at 125 C (+0.08% of f),
and at the end of INT -0.25 and -0.56 mV, where int_xfer read -0.30 and -0.08 mV. The
integrator's equilibrium in the loop moves the other way from its block bench at 125 C: the
hot-ff offset of the review's DR19, left to that repair. The drift row (0.8%) is not at risk
(first cut ff_hot 0.394%).

### Design failures met (cause, fix)

1. **No headroom for the OTAs with standard-Vt units.** At ss -40 C 1.62 V a pfet unit needs
   VSG 1.26 V (VBP 0.36 V) and at ff 125 C the NMOS-input tail sat at 0.03 V. Fix: lvt PMOS units
   (VBP >= 0.7 V at ss_cold) and an lvt NMOS input pair.
2. **CTAT OTA offset 0.8 mV at ff 125 C** with its tail from the PTAT bias: the load current did
   not follow I_T. Fix: tail from I_T/4 (VBM), loads at the units' density: 0.14 mV.
3. **OTA_C phase margin 52 deg at ss_cold** after both OTAs were doubled for matching: the mirror
   pole (2/16 loads) came down to ~0.5 MHz, at the CTAT loop's crossover (R_BC makes that loop
   7-11x faster than the PTAT loop). Fix: only OTA_P doubled (its offset lands on dVBE); OTA_C
   kept at 8/4 and 1/8: 71 deg.
4. **TC1 trim range short.** A 1/8-unit LSB gave 9.4 ppm/K a step, +-145 ppm/K. Fix: I_P raised
   to 2.25 uA (R_BP 18.7 kOhm) and an LSB device lvt 0.65/20 = 0.137 unit (+-4.5% over process):
   10.2 ppm/K, +-158 ppm/K.
5. **Trim bit switches leaking at 125 C.** lvt switches leaked ~0.1 uA into I_C (drift 0.24% at
   code 15, 0.69% at 16). Fix: standard-Vt bit switches (0.09% and monotonic in code).
6. **EN kicked the bias lines.** Switching the kdist units off and on moved their gate charge:
   VBP dropped 36 mV at EN and I_C/I_R took > 2 us to recover. Fix: EN steers the cascode drains
   between output and VSS; the units stay in saturation: 8.9 ns. Cost: the outputs' current
   flows in standby (94 uA with EN low at tt).
7. **Trapezoidal ringing** on the ideal-source probe currents in kdist_en (a +-1% limit cycle
   that is not in the circuit). Fix: Gear integration in that bench.
8. **Output resistance 8 MOhm at ss_cold**: units at the edge of saturation (VSD 0.32 V, VDSAT
   0.22 V). Fix: VCAS diode at 1/8 of a unit's W/L, cascodes 2/2: 82 MOhm. Then at ss, 125 C,
   1.62 V VCAS fell to 0.08 V and the cascodes left saturation (16 MOhm): VCAS diode now fed by
   I_T/4 (CTAT) and 0.6/20: >= 52 MOhm at every corner and crossing run.
9. **Start-up.** (a) The operating point found the injected state: the pull-down beat the sense.
   (b) A latch with a weak standard-Vt pull-up was set to "started" during the 1 ms ramp by the
   sense devices' leakage; with capacitors to set it, it released at VDD 0.65 V with VCAS high,
   the cascodes off and no current anywhere. Sensing the real branch currents (VBN, VBM) and
   pulling VCAS down too fixed tt and the corners, but at ss, 125 C, 1.62 V the latch still
   released early (leakage beat the capacitive setting on a slow ramp) and the CTAT branch stayed
   off. (c) A non-latching version (always-on 0.5/120 pull-up) started everywhere but drew
   50-130 nA. Fix: the latch again, with its pull-up lvt (0.45/120): at 0.6 V and 125 C it still
   beats the sense leakage, at full supply it is far below the sense current, and it turns off
   once started.

10. **K-fit realisation with C0(T) and the IC term.** The best TC2 code then wanders (it moves the
    drift at tt by up to 0.04%), and the TC1 code with it: centring the fixed PTAT part on the TC1
    code at the best TC2 code oscillated between (9.25, 58.5) and (9.5, 58.25) units; with quarter
    units for the CTAT part I_C/I_R at 27 C came to 0.9983 (a quarter unit is 0.36% of I_C; the
    row bias_ratio_typ: 0.998..1.002). Fix: centre once on the TC1 code at the design TC2 code;
    the CTAT part in eighth units (a stack of 8, MCE1-8): 0.9998 in the model, 0.9991 on
    transistors.

### Open items

- Standby current with EN low is the full 94 uA at tt (steering keeps the bias lines still).
- Mismatch: one 10-sample run (above). OTA_P offset is estimated at ~1.1 mV sigma (16/4 pair,
  2/16 loads), 2.6% of I_P; chopping is later work.
- The TC2 trim (sibtick_gen's R_BC segments, 5.0% of I_T) covers 0.42 of the corners' spread of the
  optimal PTAT share once C0's code-dependent TC is in the fit (11.8% needed): a change to
  sibtick_gen, not made here (signoff/pending: tc2_trim_range).
- The fast corner's rise from 85 to 125 C: +0.155% from the bias in the fit (its curvature at
  ff_hot) and +0.08% from the integrator's lock point in the loop (the review's DR19).
- Generator 11.4 uA at ff_hot (budget 12 uA), 9.6 uA at tt.

## Front end: sibtick_rc, sibtick_c0, sibtick_phase

The review of the first cut (the design review, DR12-DR14) is answered here: failures 16-19 (runs
before and after, bench and corner), "C0's step at the slow corner" (DR14's analysis and three
attempts), and the figures tables, all from runs of 2026-12-22 on the schematic (`signoff sim
signoff/sibtick.toml BENCH --corner C`; "scratch" marks a modified copy of a deck or netlist, not
kept).


### The blocks and their sizes

**sibtick_rc** (21 MOS, 5 res_high_po, 1 MIM; the first cut had 12 MOS and 4 resistors).
- R0: 2 x res_high_po 1.41/23.1 in series, 11.20 kOhm at 27 C (heads included). With I_R = 40 uA,
  V_R = 0.448 V. The value was chosen to centre the C0 bracket (below): 32 MHz at tt falls at code
  180. Two equal segments for a folded layout; w 1.41 keeps the TC-free heads near 4% of R0.
- Steering: MCH (IC to VC) and MDU (IC to the dump node), both nfet_01v8_lvt 2/0.35. L 0.35
  because the lvt device at L 0.15 has Vth 0.79 V at ss, -40 C with 0.53 V on its source (0.30 V
  overdrive at 1.62 V); at L 0.35 it is 0.71 V (0.38 V). The drop at 40 uA is 46 mV at tt, 64 mV
  at ss_cold.
- Steering latch (second cut, the design review, DR12): the gates of MCH (CHG) and MDU (DUG) come
  from two matched NOR2 (NMOS 0.84/0.15, series PMOS 1.68/0.15), cross-coupled: CHG =
  NOR(PHI_CHB, DUG), DUG = NOR(PHI_CH, CHG). The window opens as PHI_CH rises (DUG falls, then
  CHG rises) and closes as PHI_CHB rises (CHG falls, then DUG rises): break before make at both
  ends, each window edge the falling edge of an equal gate from the rising edge of a matched
  flip-flop, whatever the skew between PHI_CH and PHI_CHB. Between the two edges I_C charges IC for
  a gate delay (~20 mV), which goes into VC at the opening and to the dump at the close. The phase
  nets carry one NOR input each (3 fF) and their wire. With PHI_CH low and PHI_CHB high (EN low)
  MDU is on; both low would leave the latch in either state.
- Dump resistor RD: two res_high_po 1.41/23.1 in series, a copy of R0 (same width, segments,
  heads). IC then sits at V_R + drop both when dumping and at the end of PHI_CH when I_C = I_R, so
  the charge of IC's capacitance (about 120 fF: kdist's 70 cascodes and EN switches, the wire)
  returns within the frame; the first cut's narrow 0.35/10.3 sat 10-15 mV off at ss_cold and
  ff_hot (failure 16). At the loop's I_C/I_R (not 1 away from 27 C) the two levels differ by
  (I_C/I_R - 1) V_R, which the K-fit takes in (bias blocks, K-fit).
- IC dummy MDUD: nfet_01v8_lvt 0.84/0.35 (0.42 of MDU), drain and source on IC, gate CHG: it
  takes from IC the channel charge that MDU leaves there as it opens (IC passes it on to VC), and
  gives its own back as MCH opens at the close.
- Discharge: MDS nfet_01v8 10/0.15 (4 fingers), ~45 Ohm at tt. Its half-size dummy MDD (5/0.15,
  drain and source on VC, gate on the complement) takes back MDS's channel charge and overlap kick.
  MDS's gate comes from a local NAND of PHI_DSCH and a copy delayed by res_high_po 0.35/30 into a
  5.5 um MIM: MDS closes with PHI_DSCH and opens 1.9 ns after it falls (2.9 ns at ss_cold, 1.4 ns
  at ff_hot), after the ties of sibtick_c0 (see failure 3).

**sibtick_c0** (515 MIM, 73 MOS instances with the code gate).
- Unit: cap_mim_m3_1 2.0 x 2.0 um, 9.245 fF (kit's law: +21.6% / -18.7% at the cap corners). Bit i
  is 2^i units, each unit its own instance (own mismatch draw; xschem instance arrays).
- Fixed part: 4 plates 20.85 x 20.85 um (882 fF each, +12.5% / -12.3% at the corners).
- Bottom plates (c1) of a bit go to VSS by a transmission gate of 2^i unit switches (NMOS 0.42/0.3,
  PMOS 0.42/0.15, m = 2^i; L 0.3 leaks a third of L 0.15 off the floating plate at 125 C); an
  inverter per bit gives the PMOS gate. The PMOS half of a TG at the VSS end conducts little
  (|Vth| ~1 V cold with both ends near 0 V); it is kept as the specification asks, and its
  n-well junction is part of C_p (and moves C(178) by 0.025% from 1.62 to 1.98 V).
- Ties: per bit, max(1, 2^i/16) NMOS 0.42/0.3 gated by PHI_DSCH (35 in all) ground the off
  bottom plates in every PHI_DSCH; 2^i less that number of equal devices with their gate on VSS
  make the tie junctions binary too (see failure 4). Estimated wire loads: 5 fF on VC and 0.3 fF a
  unit on each bit's bottom-plate net (met3 plates and straps).
- Code gate (added in the whole loop, failure 3 of the whole loop): each CODE[i] pin reaches its
  bit's switch gates through one minimum transmission gate (NMOS 0.42/0.15, PMOS 0.42/0.15) that
  is open only during PHI_DSCH, into a node CF[i] that holds the bit in between; one inverter
  gives PHI_DSCH's complement. A code written at any time thus lands in the next discharge,
  never while I_C charges C0. While EN is low PHI_DSCH is high and the gate is transparent.
  20 transistors.

**sibtick_phase**, third cut (17 cells, 202 transistors; the second had 180, the first 293): 3
flip-flops (b0, and u0 twice: PHI_CH and PHI_CHB on dfbbp_1), 3 latches, 11 gates. The state is
s = 2*G(u) + b0 as in the first cut: b0 is the binary LSB and CLK_OUT, u a 2-bit Gray (Johnson)
count that steps on the rising edges that leave an odd state; all 8 codes lie on the cycle.
- Count: the next Gray value (m0 = !u1, m1 = u0) is taken by two master latches open while CK64
  is low in an odd state, gated by gm = !CK64 & b0 (one nor2; b0 is steady while CK64 is low) in
  place of a multiplexer per bit. u0 is clocked from m0 into the PHI_CH flip-flop (and !m0 into
  the PHI_CHB one), u1 from m1 into a latch open while CK64 is high.
- Decodes: a master is u advanced by half a period (m0 rises at the falling edge in s1, m1 falls
  at the one in s7), so the first cut's two falling-edge flip-flops go: PHI_DSCH = !m1 & !m0 & !gm
  (starts and ends one gate after CK64, as gm falls and rises), PHI_INT = m1 & !u0. The masters
  change only while gm holds PHI_DSCH low, u0 only on rising edges: no decode input changes with
  another, no glitch. The master-slave order needs no skew control: gm falls at the NOR's NMOS
  threshold of a rising CK64, before the clock inverters of u1's latch and the flip-flops switch,
  and rises at its series-PMOS threshold of a falling one, after u1's latch has closed.
- PHI_CH and PHI_CHB: two dfbbp_1 (set and reset) on the same edge, D = m0 and !m0 settled half a
  period before; PHI_CH's flip-flop uses its reset, PHI_CHB's its set, so with EN high both cells
  see the same levels on every pin but D. Their Q outputs carry the wire and one NOR input of
  sibtick_rc each, nothing else: m1's D comes from PHI_CHB's Q_N (= u0), the PHI_INT decode
  (and2) from PHI_CH's Q_N (= !u0). The window is the time between their rising edges: -1.5 ps
  from 4 T at tt (phase_timing win_ps_64). A dfbbp_1 rises 60-210 ps later than it falls
  (ch_err_ps, chb_ps below); only its rising edges time the window now. (The first and second
  cuts: two dfrtp_1, PHI_CH also carrying m1's D and the decode, so that PHI_CHB crossed first at
  the close, failure 13; with the steering latch that order is not needed, and the load is the
  error: failure 17.)
- EN low: every latch and flip-flop reset: state 0 (PHI_DSCH, PHI_XFER high), PHI_CH low and
  PHI_CHB high (I_C has its dump path from EN's rise: failure 18), PHI_INT and CLK_OUT low.
- Drivers: one cell a port, strength 1 for the phases (each integrator phase drives two switch
  gates, 1-2 fF of gate charge measured, and its wire; the bench keeps 60 fF, into which PHI_INT
  rises in 0.96 ns and falls in 0.38 ns at tt, 10-90%, where the first cut's nor3b_2 took 1.56 and
  0.21 ns), inv_1 for PHI_DSCH (39 fF of gates measured, plus wire: 0.8 ns rise, 0.3 ns fall; the
  first cut's clkinv_1 0.5 and 0.55 ns), strength 2 for CLK_OUT (clkbuf_4 input, 20 fF, wire).
  PHI_DSCH and PHI_XFER come from a lightly loaded copy of PHI_XFERB, so the end of the discharge
  does not wait on the integrator's load.
- Kit cells are instantiated in the RTL for the clock gate gm, the decodes, the drivers and the
  two dfbbp_1 of PHI_CH and PHI_CHB (synthesis merged PHI_DSCH and PHI_XFER into one function,
  built the complements from two-stage and/or gates, would load PHI_CH or PHI_CHB as it found, and
  would map a reset and a set flip-flop to different cells); the other flip-flop, the latches and
  their inverters are synthesized.
- No clock buffer on CK64: with loop-like 0.3 ns CK64 edges (the whole loop gives 0.27 ns at tt,
  0.29 ns at ss_cold, 10-90%) a clkbuf_1 moved the window by 1.3-3.6 ps at reltol 1e-4, and the
  latch order holds with 0.5 ns edges at every corner (phase_timing, _125s); it would cost four
  transistors and a gate delay on every phase.
- Simulation cost at tt, reltol 1e-4, 0.1 ns steps, one thread (the whole-loop setting), the two
  cuts run side by side on the shared machine: the phase logic alone (CK64 64 MHz from an
  inverter, output loads as capacitors) 19.0 s a microsecond of transient against 33.6 s (-43%,
  with 1.6% more Newton iterations); the whole loop (benches/loop_fixture.spice, first 1.1 us)
  48.1 s a microsecond against 59.1 s (-19%).

### Design failures met (cause, fix)

1. Steering overdrive. lvt 2/0.15 left 0.30 V of overdrive at ss, -40 C with 0.53 V on the
   source (Vth 0.79 V, body effect). Fix: L 0.35 (Vth 0.71 V): 0.38 V (ov_ch_mv 377 at ss_cold).
2. Discharge-switch injection. A 5 um MDS left -1.2 mV on 4.3 pF (0.27% of V_R) when it opened,
   0.3 mV more at 1.98 V than at 1.62 V. Fix: half-size dummy on the complement, one inverter
   later: +10 to +16 uV over 1.62-1.98 V in a test with 4.3 pF.
3. Tie kick. The ties open with PHI_DSCH and kick their channel charge onto the off bottom plates,
   which couple it into VC through the units (2^i u in series): -2.6 mV at code 0 with 35 ties,
   -1.3 mV at 178, varying with the supply. Holding VC afterwards lets the floating plates keep the
   charge without moving V_C (the VC trajectory does not depend on that charge, to first order).
   Fix: MDS held 1.4-2.9 ns after PHI_DSCH falls (RC delay and NAND in sibtick_rc). V_C after
   PHI_DSCH is now +0.16 to +0.23 mV at code 178 (ped_uv), at every corner.
4. Non-binary ties. Ties of max(1, 2^i/16) devices made the low bits' C_p larger than binary
   (three devices too many below bit 4): step 0.212% at code 0 > 0.2%. Fix: tie-sized devices with
   their gate on VSS fill every bit to 2^i: weights within 0.25% of binary (bit 8 = 256.6 LSB).
5. Off plates to VC instead of floating (tried, not kept). Switching a clear bit's bottom plates
   to VC removes the floating node, the ties and the kick, but the on switch's gate-channel
   capacitance (~1 fF a unit) then couples VC to the gate drivers: their finite impedance made the
   upper bits heavy (bit 8 = 259.2 LSB, a 3 LSB step at 255 -> 256) and VDD couples into VC.
6. Discharge residue at code 0. In PHI_DSCH the off plates discharge in series with MDS and the
   ties, tau = (R_MDS + R_ties) x 4.7 pF, 3.3 ns with a 5 um MDS and 13 ties: 2300 ppm of V_C at the
   end of a 12.5 ns PHI_DSCH. Fix: MDS 10 um and 35 ties: 14 ppm at tt, 71 ppm at ss_cold
   (T = 8.33 ns at both).
7. Window offset from the IC node. With the dump at V_R and IC at V_R + drop at the end of PHI_CH,
   the charge of IC's capacitance (20 fF assumed for the cascode drain and wire) does not return;
   a dump 12.4 kOhm (R0 plus the switch) nearly nulled the offset but put IC at 0.65 V at
   ss_cold, beyond the 0.6 V that I_C's source needs. RD = R0 was kept: the window offset is then
   -34 to -41 ps at lock (rc figures). A larger steering switch (4 um) was tried for less drop and
   made the offset worse (-78 ps at tt, -111 ps at ff_hot: more channel charge).
8. Bench faults found by the bench's own checks: the code 178 copy was wired as 177 (the sum of
   one-hot increments missed the direct copy by 0.13%; 0.03% once mended); the window measured as
   charge into sibtick_c0 alone left out sibtick_rc's own VC capacitance (a false -165 ps): the
   window is now taken against a reference copy that takes I_C for exactly 4 T.
9. Phase logic size. The first netlist (binary counter with registered decodes, 9 flip-flops,
   strength-4 drivers: 397 transistors) cost 21.5 s a microsecond. Gray-coded upper state bits,
   7 flip-flops and strength 1-2 drivers: 293 transistors, 11.2 s a microsecond.
10. Synthesis. Yosys shared the PHI_CH flip-flop with u[0] (equal next state after enable
    extraction), which loaded PHI_CH with the counter logic; ch is written as a toggle of itself.
    read_slang put EN first in the port list; the script reads the source with read_verilog -sv.

11. Second cut, latches for PHI_CH and PHI_CHB (167 transistors, tried, not kept). All of u in
    latches, PHI_CH and PHI_CHB on two slave dlrtp_1: a dlrtp's output rises 130 ps slower than it
    falls (the slave node charges through a clocked stack with a 0.36 um PMOS), so each crossing
    broke (both steering switches open): cross_v 0.30 V (nearest sample), PHI_CH 83 ps short at
    tt. Latches holding the complements, each followed by a nor2 with the EN gate (177
    transistors): 0.67 V, IC up to 0.585 V. Fix: two dfrtp_1 (0.95 V by the same measure, as the
    first cut; 1.02 V interpolated).
12. Second cut, end of the discharge late (175 transistors). PHI_DSCH ended on m0's slow rising
    output, and PHI_DSCH hung behind PHI_XFERB's 60 fF on an inv_1: it fell 0.75 ns later than in
    the first cut (dsch_t 1.54 T, gap_ch_t at 125 MHz 0.35 T at tt). sibtick_rc then released VC
    later and rc_window read V0 (at 16.85 T) before the pedestal had settled: the window read
    +25 ps at ss_cold and -69 ps at ff_hot with V_C at the end within 0.04 mV of the first cut's.
    Fix: gm in the PHI_DSCH decode (it ends one gate after CK64) and PHI_DSCH from a light copy of
    PHI_XFERB: dsch_t 1.492 T at tt, gap_ch_t 0.47-0.48 T at 125 MHz at every corner.
13. Second cut, window lost to the load on PHI_CHB (179 transistors). With the PHI_INT decode on
    PHI_CHB (a nand2) and m1's D on PHI_CH, the window that C0 sees was 9 ps shorter at tt and
    11 ps at ff_hot (-49.6 and -56.9 ps at reltol 1e-4, beyond the row at ff_hot). The steering
    leaks charge when PHI_CHB rises late against a falling PHI_CH at the close; +5 fF on PHI_CHB
    cost 26 ps, +5 fF on PHI_CH gained 7 ps (default reltol). The first cut had an inverter on
    PHI_CH and none on PHI_CHB (its notes said no other load), which put its PHI_CHB 17 ps ahead
    at the close. Fix: the PHI_INT decode takes u0 from PHI_CH (and2b), PHI_CHB carries no logic:
    the window is within 1.5 ps of the first cut's at tt and ff_hot and 4.3 ps shorter at ss_cold
    (reltol 1e-4).
14. Numerical noise of the window figure. At ngspice's default reltol the window of rc_window
    moves by up to 7 ps with the time-step sequence (the same netlist read -38 ps in a copy with
    fewer chains and -45 ps in the bench at ff_hot). At reltol 1e-4 (scratch copies of the bench,
    chain a against r1) the first and second cuts read -40.0 / -40.8 ps at tt, -26.7 / -31.0 ps at
    ss_cold, -47.0 / -45.5 ps at ff_hot: both stand 3-5 ps inside the row at ff_hot.
15. Synthesis of the output stage (second cut). From plain RTL (the latch variant of failure 11),
    abc gave and2/nand2 and or2/nor2 pairs for the phases and their complements, a buf_2 for the
    second of two equal ports and a nor2b for gm with its own inverter on b0; these cells are now
    instantiated. clkinv cells are barred from abc (three devices where inv_1 has two).

16. **Charge window with the loop's loads (the design review, DR12).** The first cut's rc_window
    and phase_timing put 5 fF on PHI_CH and PHI_CHB (the core 10 fF) and 20 fF on IC, where
    sibtick_kdist's I_C output alone carries 94 / 100 / 88 fF at 0.45 V (tt / ss_cold / ff_hot;
    kdist_rout, cout_ic_ff, an .ac run of the cell: 70 lvt 2/2 cascodes and the EN switches). With
    the core's wires from one include (spice/sibtick_wires.spice) and IC and IR fed through a copy
    of kdist's output stage (benches/kdist_out.spice, within 1.6% of the cell's capacitance), the
    window at lock read -53.8 / -77.8 / -42.3 ps (rc_window, first-cut rc and phase logic; -53.9 /
    -66.2 / -37.8 ps when carried to V_R along the p0-p2 chord as the first cut's bench did) against
    the row's 50 ps. The chord is a poor carry once IC is heavy (the window moves about -3 ps per mV
    of V_C at the end, and V_R lies 0.1 V from chain a's V_C at ss_cold and ff_hot): rc_window now
    interpolates through the three codes (quadratic). Causes,
    from scratch runs of the rc alone (its phases from sources, the three codes, to V_R): (a) IC
    returns its charge only where it ends the window at the dump level; the narrow dump resistor
    (0.35/10.3) differs from R0 in heads and width, and sat 15 mV low at ss_cold and 10 mV high at
    ff_hot: about -36 and +27 ps; (b) at the close the first cut made before it broke, with the
    dump node decayed to 0 V during PHI_CH: V_C drained through MCH and MDU, a step of -65 to -77
    ps at ff_hot in the waveform; (c) MDU's channel charge at the opening reaches VC through IC.
    The rc alone at lock, tt / ss_cold / ff_hot: first cut -45.8 / -73.0 / -37.6 ps; dump
    resistor a copy of R0 -37.3 / -23.5 / -59.2; with a half dummy on VC (tried, not kept: not the
    cause) -35.5 / -21.6 / -57.0; with matched local buffers (two inverters a gate, tried)
    -27.6 / -19.3 / -48.1; with the cross-coupled NOR latch (break before make) -33.2 / -17.8 /
    -52.8; with it and an IC dummy gated with MCH, 1.0 um +35.9 / +31.2 / +35.9, 0.70 um +14.3 /
    +16.0 / +8.2, 0.84 um +24.4 / +23.1 / +21.1 (kept: the flattest over corners). Fix: the dump
    resistor a copy of R0, the NOR latch, the IC dummy 0.84/0.35.
17. **Window lost to the load on PHI_CH (third cut of the phase logic).** With the latch the
    window is the time between the rising edges of PHI_CH and PHI_CHB, on dfbbp_1 cells whose
    rising edge is slow (hvt output PMOS). PHI_CH still carried m1's D and the PHI_INT decode (~3
    fF): the phase logic took 42 / 50 / 39 ps off the rc's window (rc_window at lock -18.0 / -26.6
    / -17.8 ps, the rc alone +24.1 / +23.0 / +20.7). Fix: the logic takes u0 from the flip-flops'
    complement outputs, so PHI_CH and PHI_CHB carry equal loads: +20.0 / +10.9 / +1.6 ps at lock;
    the rising-edge window of phase_timing reads -1.5 / -1.6 / -0.9 ps.
18. **No path for I_C at EN (the design review, DR13).** The phase logic reset PHI_CH and PHI_CHB
    both low, so from EN's rise until the first PHI_CHB edge I_C had no path and charged IC. kdist_en
    now runs with the front end behind IC and IR (sibtick_rc, sibtick_c0 at code 178, sibtick_phase
    with CK64 from 80 ns after EN). At ss_cold, with the first cut's phase logic and rc: IC rose to
    0.980 V by the first CK64 edge (0.992 V at most), VBP and VBT moved 16.0 and 17.4 mV, and the
    frame-averaged I_C/I_R took 400 ns to settle within 0.05% (row bias_en_settle: 300 ns). Fix:
    PHI_CHB set high while EN is low (dump path open at EN), on a set-reset flip-flop equal to
    PHI_CH's: IC 0.555 V by the first edge (0.609 V at most, in the break-before-make gap at the
    close), VBP and VBT 0.007 and 0.015 mV, settled in 36 ns. In the whole loop at ss_cold (loop bench,
    typical code 177, one run with the second-cut front end and the refitted kdist, TC codes of
    the fixture, 15 / 4): settle 0.768 us (the first cut's CI run 0.921 us), 24.624 MHz, lock
    error 0.086 mV, 263 uW.
19. **A step of C0 read as zero (scripts/c0step.tcl, first version).** The c0 bench writes C with
    six significant digits, so 6669.00 fF comes out as 6669, an integer to Tcl's expr: the step
    (6679 - 6669)/6669 read 0 at code 203 (ss_cold, 125 C). Fix: double(); a test with integer C
    values (tests/c0step.test).
20. **The c0 bench gave no value after the R0 copy went in (the design review, DR17).** The two
    operating points that give R(27 C)/R(T) made the op plot current, so the constants and tables
    that the bench then set with `let` lived in that plot, and the transient's plot could not see
    them: every c0 run ended in "RHS invalid" errors, and the first CI run with the extracted cells
    (2026-12-22) failed the c0 rows (`c0_step_mismatch`, `c0_monotonic`, `c0_bracket_*`) with no
    value. Fix: `setplot const` after the operating points. Rerun at ss_cold (`signoff sim ... c0 --corner ss_cold`,
    schematic front end, 2026-12-22): r0_kohm 12.296 at -40 C and 13.389 at 125 C both give
    r0_27_kohm 12.642; f_code0_mhz 34.247 / 34.089, f_full_mhz 16.215 / 16.220, the largest step
    0.2169% at code 0 (as before the change: DR14's pending row).

### kdist's drawn wiring on IC

The front-end benches feed IC and IR through benches/kdist_out.spice, a copy of kdist's output
stage (DR12). The extracted kdist (kdist_rout, 2026-12-22) gives its outputs 207 / 213 / 201 fF
(I_C) and 190 / 199 / 183 fF (I_R) at tt / ss_cold / ff_hot against 94 / 100 / 88 fF of devices
alone: the cascode drains c2 and r2 run through the whole unit array (the extraction puts 174 and
162 fF of wire on them). The stand-in now carries that difference on its cascode drains, 113 fF
for I_C and 97 fF for I_R, the same at every corner. Rerun (`signoff sim` of rc_window,
phase_timing and rc_memory at tt, ss_cold and ff_hot; the c0 bench at the three corners with 20
samples, 2026-12-22): the window at lock +29.0 / +22.8 / +10.9 ps (before +20.0 / +10.9 / +1.6;
row +-50 ps), its slope win_slope_ps_v -6.1 / -6.6 / -5.9 ps/mV (before -3.1 / -3.4 / -3.0),
rc_memory 1.16 / 0.89 / 19.4 ppm, phase_timing's window -1.5 / -1.6 / -0.9 ps and no glitch, and
the c0 rows' figures the same to the printed digit (largest and smallest steps at the three corners,
the largest over the 20 samples, C(0) and f_code0 at tt; C0's steps are ratios of charge times). The
doubled slope doubles the window's term that follows I_C/I_R (signoff/pending: dump_level).

### sibtick_c0 figures (benches/c0.sp)

C is measured as charge over voltage from V0 to V_C = 0.45 V with the switches in place (the
reason: an off plate floats, so an operating point does not know its voltage), on one front end
(sibtick_rc and sibtick_c0, VC with the core's 20 fF of wire, IC and IR through kdist_out) at codes
0, 2^i, 511 and 178, one transient each: all 512 codes follow from code 0 and the nine one-hot
increments (the sum checked against 511 and 178, within 0.06%). The first cut measured twelve
copies side by side; one front end code by code keeps one mismatch draw for every code
(signoff keeps a sample's draw across alterparam and reset), which the mismatch row needs. The deck
writes the table (c0_table.txt: code, C in fF, then "end"); scripts/c0step.tcl gives the largest
and smallest step and their codes (tests/c0step.test: a 0.25% step at a known code, the worst first
and last, integer values, cut and garbled tables).

Runs of 2026-12-22 (schematic; `signoff sim signoff/sibtick.toml c0 --corner C --samples 0`, with
`--at temp=-40,0,27,85,125` for the K-fit's C0(T)):

| corner | C(0) pF | C(511) pF | C(178) pF | step max % (code) | step min % | off share at 178 % | code for 32 MHz |
|---|---|---|---|---|---|---|---|
| tt | 4.136 | 8.297 | 5.584 | 0.1963 (0) | 0.0980 | 6.56 | 178 |
| ss_cold | 4.620 | 9.757 | 6.408 | 0.2169 (0) | 0.1028 | 6.14 | 32 |
| ff_hot | 3.677 | 6.997 | 4.833 | 0.1771 (7) | 0.0924 | 7.02 | 436 |

The first cut's bench (twelve copies, no VC wire) read 4.116 / 4.600 / 3.657 pF at code 0 and
steps of 0.197 / 0.218 / 0.177%; the core's 20 fF on VC takes 0.5% off every step. The LSB is
8.12 fF at tt (u - C_p: C_p = 1.13 fF a unit). C0 is monotonic at every corner and temperature
run (least step 0.092% at ff_hot, 125 C). The step row (c0_step) now holds at every corner: met at
tt and ff_hot, missed at ss_cold (0.217%; below, the review's DR14).

C0(T) at the corners' 32 MHz codes (the K-fit's input, tests/cases/kfit/c0_temp_*.txt): code 177
at tt +0.132% from 27 to 125 C (-0.075% at -40 C); code 19 at ss_cold +0.26% (-0.16%); code 415
at ff_hot +0.033% (-0.010%): the off units' junctions, so the fewer bits a corner leaves off, the
less TC.

Mismatch (row c0_step_mismatch, 20 fixed-seed samples at tt, the kit's models): largest step over
all codes 0.1960 to 0.1992% (sample 2, code 7), every sample within 0.2%. The kit's MIM mismatch
is sw_mm_cmim/sqrt(W L) with sw_mm_cmim = 4.7e-3 (models_global.spice of the combined models):
0.22% for the 2 um unit (with dW), not 1.4%; the bit-0 increment spread by 0.28% over the
samples (sigma 0.023 fF of 8.1 fF), and the 255 -> 256 carry (sigma about sqrt(511) x 0.22% of a
unit, 5%) stays far below the code-0 step at every code.

### Bracket by the kit's law

f = 2/(R0 C) with I_C/I_R = 1 and R0 taken back to 27 C (the bias TC cancels R0's TC); c0 bench,
2026-12-22:

| case | f | row (c0_bracket_*: with the 0.8% drift allowance) | margin |
|---|---|---|---|
| code 0, ss_cold, -40 C | 34.207 MHz | >= 33.87 | +1.0% |
| code 0, ss_cold at 125 C | 34.166 MHz | >= 33.87 | +0.87% |
| code 511, ff_hot, 125 C | 29.761 MHz | <= 30.16 | +1.34% |
| code 511, ff_hot at -40 C | 29.652 MHz | <= 30.16 | +1.7% |

The core's VC wire moved both ends 0.5% (the first cut read 34.25 and 29.85 MHz at the worst
temperatures). The two worst margins add up to 2.2%: that sum is what a change of R0 can share
between the ends, and what the C0 array's range has left over the corners' spread.

### C0's step at the slow corner (the design review, DR14)

The specification asks a step of at most 0.2% at every code; the project row c0_step judged tt
alone, and ss_cold reads 0.217% (code 0, the largest step: one LSB over C(0)). At ss_cold the
cap corner is high: the kit's law C = Ca (W + dW)(L + dW) with dW +0.095 um grows the 2 um unit
by 21.6% and a 20.85 um plate by 12.5%, so the LSB grows 8% more than C(0) (whose junction share
grows less still).

Range against step (the design review, DR1): with step x = LSB/C(0) the array spans
C(511)/C(0) = 1 + 511 x, at most 2.02 for x = 0.2%. The bracket needs f_code0 at ss_cold (R and C
high) >= 33.87 MHz and f_full at ff_hot (R and C low) <= 30.16 MHz, so with R0 free the array must
cover 33.87/30.16 = 1.123 times the R0 C(0) ratio of the two corners (1.66 here: R0 12.66 and
9.60 kOhm, C(0) 4.62 and 3.68 pF), so 1 + 511 x >= 1.86 at ff_hot, x >= 0.168%; this array has
0.177% there (C(511)/C(0) = 1.90, the 2.2% margin sum). Bringing ss_cold to 0.2% by raising
C(0) shrinks the range at every corner by the same 8.5%; the range then falls short. The two
steps scale apart because unit and plates follow the corner differently: only a unit whose
relative spread is closer to the plates' (larger), or plates that spread like the unit, change
the ratio, and the second widens C(0)'s own spread. Attempts (c0 bench on scratch netlists, runs
of 2026-12-22, schematic; margins by the kit's law with R0 free, i.e. the sum of the two worst
bracket margins; the current array: steps 0.196 / 0.217 / 0.177%, sum +2.2%):

1. Plates that track the unit: the fixed part as 382 unit-size (2 um) plates. Steps 0.196 /
   0.203 / 0.189%: ss_cold still over (C(0)'s junction share does not track), and C(0) now spreads
   like the unit: f_code0 at ss_cold 31.94 MHz and f_full at ff_hot 30.82 MHz, sum of margins
   -8.0%. Not kept.
2. A larger C(0): a fifth plate of 13.35 um (+8.8%). Steps 0.180 / 0.1993 / 0.163%: ss_cold met,
   but the range falls: sum of margins -1.8% (f_code0 31.38 MHz with the present R0; no R0 meets
   both ends). Not kept.
3. A larger unit, 3 um (19.9 fF), with ten 20.85 um plates (C(0) 9.46 pF at tt). Steps 0.197 /
   0.209 / 0.185%: the corner ratio falls from 1.23 to 1.13 (dW matters less on a larger
   plate), and the sum of margins rises to +3.8%; raising C(0) 4.7% for 0.200% at ss_cold leaves
   about +1.5%: met by the kit's law. A 4 um unit (34.4 fF, nineteen plates) gave 0.191 /
   0.182% at tt / ff_hot (ss_cold not measured: the 200 ns bench did not reach 0.45 V at code 511).
   But C0 is then 2.3 times larger (C(0) ~9.9 pF, C_max ~20 pF, about 2.3 times the area), so
   for 32 MHz either R0 falls to ~4.8 kOhm (V_R ~0.19 V at 27 C: the integrator's loop gain
   g = K' V_R C_S/C_INT falls from 0.73 to ~0.31 unless C_S/C_INT doubles, and its offset weighs
   2.3 times more) or I_R and I_C rise to ~95 uA (power: ~510 uW at tt against the 500 uW row).
   Not done here: a redesign of the front end, the integrator and the bias around a larger C0.

The row stays unmet at ss_cold and stands in signoff/pending with this analysis; the step under
mismatch (20 samples at tt) is met.

### Plate memory (benches/rc_memory.sp)

Two front ends on one sibtick_phase at 64 MHz: R at code 178 throughout; T at 242 (bit 6 set)
until mid-PHI_INT of frame 1, where bit 6's pin is cleared with V_C high, then 178. The code gate
passes the change at the next PHI_DSCH, whose start still finds V_C high: bit 6's switch opens
with its plates charged, and only the ties take the charge away. Largest |V_C/V_C(R) - 1| at
mid-PHI_INT of frames 2-4 (row `c0_memory`, at most 100 ppm): 1.15 ppm at tt, 0.86 ppm at ss_cold,
19.5 ppm at ff_hot (runs of 2026-12-22 with the second-cut rc and phase logic and the loop's loads;
the CI run of the first cut read 0.67, 0.40 and 21.4 ppm). Before the code gate,
a third copy with sibtick_c0's PHI_DSCH pin on VSS (ties held off) showed 3757 ppm at tt,
1809 ppm at ss_cold and 2600 ppm at ff_hot with bit 6 cleared at V_C 0.41, 0.36 and 0.48 V; that
copy was dropped, since PHI_DSCH now also opens the code gate and cannot be held off alone.

### sibtick_rc figures (benches/rc_window.sp)

The window that C0 sees is measured against a reference copy that takes I_C for exactly 4 T
(same VC capacitance and pedestal). IC and IR carry kdist's output capacitance (kdist_out), every
net between blocks the core's wire. Since T is fixed, chain a (with the phase logic) ends V_C away
from V_R at ss_cold and ff_hot; the rc's window at V_C = V_R is interpolated through chains p0,
p1, p2 (codes 0, 178, 511, phases from sources, quadratic), and the phase logic's share is chain a
less p1 at code 178. Headroom figures are at the plan's V_R (0.45 V at 27 C, 0.53 V at -40 C, 0.36 V
at 125 C) with I_C = I_R = V_R/R0. Runs of 2026-12-22 (schematic):

| corner | window at lock (row rc_window) | rc alone at lock | phase logic's share | slope with V_C | overdrive of MCH | IC top at lock | residue code 511 / code 0 | V_C after PHI_DSCH |
|---|---|---|---|---|---|---|---|---|
| tt | +20.0 ps | +24.1 ps | -4.1 ps | -3.13 ps/mV | 732 mV | 0.496 V | < 0.01 / 15 ppm | +191 uV |
| ss_cold | +10.9 ps | +23.0 ps | -12.1 ps | -3.44 ps/mV | 377 mV | 0.599 V | < 0.01 / 72 ppm | +160 uV |
| ff_hot | +1.6 ps | +20.7 ps | -19.1 ps | -2.96 ps/mV | 1127 mV | 0.400 V | 0.07 / 4.5 ppm | +213 uV |

The first cut in its own bench (5 fF on the phases, 20 fF on IC): -34 / -35 / -45 ps; the same
first cut in this bench (the loop's loads): -53.8 / -77.8 / -42.3 ps, the rc alone -45.8 / -73.1 /
-37.6 ps (failure 16).
The slope is IC's capacitance over I_C: 125 / 138 / 118 fF on IC (kdist's cascodes and switches,
the wire, the cell's own). The IC node peaks at 0.599 V at ss_cold in chain a (0.60 V is what I_C's
cascoded source needs), in the gate delay of break before make at the close.

The rows judge the window with I_C = I_R. In the loop I_C/I_R is not 1 away from 27 C (the K-fit
makes it follow R0: about 0.97 at -40 C, 1.06 at 125 C), and the dump level, I_C RD, then sits
(I_C/I_R - 1) V_R from the level that ends a charge, V_R: IC's capacitance gives
C_IC (I_C/I_R - 1) V_R / I_C more window. Scratch runs of the rc alone at ff_hot with I_C set to
the K-fit's ratio (1.033 at 85 C, 1.062 at 125 C): first-cut rc -0.6 and +35.1 ps, this cut
+56.1 and +89.1 ps, against +19.5 and +20.7 ps with I_C = I_R. In frequency the term is
f ~ r (1 + k (r - 1)), r = I_C/I_R, k = C_IC/C0 (0.019-0.029 at the corners' codes): a TC that
follows R0's, about +11 ppm/K at tt (0.19% over -40..125 C), which the K-fit now takes in (bias
blocks, K-fit) and the TC1 trim absorbs. The window at the loop's ratio at ff_hot (125 C) would read
about +70 ps with the phase logic. Removing the term needs the dump node held at V_R (an
amplifier sinking I_C) or much less capacitance on IC: kdist with 18 or 10 cascodes (2/2) in place
of 70 gave 42 and 26 fF but 32 and 10 MOhm of output resistance at ss_cold (row bias_rout_ic: 50
MOhm; kdist_rout, scratch netlists). Open (signoff/pending: dump_level).

### sibtick_phase figures (benches/phase_timing.sp, tests/phase.test)

Icarus: tests/phase_tb.sv checks all eight outputs in both halves of every CK64 period against
the frame table through three mid-frame resets (EN rising twice while CK64 is low, twice while it
is high, once after a 3 ns drop), then overwrites every storage element with random values eight
times and checks two frames after one frame of recovery (795 checks, exits non-zero on a miss;
the kit's functional models stand for the instantiated cells). Eight slips planted in the RTL
(polarities, the gate gm, the decode inputs, reset values) and one in the bench's resync were each
caught.

Third cut on transistors (phase_timing, runs of 2026-12-22, schematic; the loop's loads: the core's
wires, sibtick_rc and sibtick_c0, kdist_out on IC and IR; the copy with 0.5 ns CK64 edges has
the cells' inputs as capacitors). win_ps is the window that the steering latch times, PHI_CH
rising to PHI_CHB rising less 4 T; cross_v, the crossing of PHI_CH falling and PHI_CHB rising, no
longer matters (the latch breaks before it makes at both ends):

| corner | CK64 | PHI_CH width | CH width error | PHI_CHB low width error | win_ps | PHI_DSCH | PHI_INT | gap DSCH-CH | gap INT-DSCH | CLK_OUT duty | cross_v | glitches |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 64 MHz | 3.9950 T | -78 ps | +76 ps | -1.5 ps | 1.491 T | 1.492 T | 0.496 T | 0.498 T | 49.94% | 0.47 V | 0 |
| tt | 125 MHz | 3.9904 T | -77 ps | +77 ps | -0.8 ps | 1.482 T | 1.484 T | 0.493 T | 0.497 T | 49.88% | 0.47 V | 0 |
| tt | 125 MHz, 0.5 ns edges | 3.9904 T | -77 ps | +76 ps | -1.0 ps | 1.476 T | 1.489 T | 0.490 T | 0.501 T | 49.86% | 0.47 V | 0 |
| ss_cold | 64 MHz | 3.9866 T | -209 ps | +208 ps | -1.6 ps | 1.478 T | 1.478 T | 0.502 T | 0.504 T | 49.82% | 0.16 V | 0 |
| ss_cold | 125 MHz | 3.9740 T | -208 ps | +207 ps | -1.3 ps | 1.457 T | 1.457 T | 0.505 T | 0.507 T | 49.64% | 0.16 V | 0 |
| ss_cold | 125 MHz, 0.5 ns edges | 3.9737 T | -210 ps | +209 ps | -1.5 ps | 1.439 T | 1.462 T | 0.503 T | 0.523 T | 49.64% | 0.16 V | 0 |
| ff_hot | 64 MHz | 3.9960 T | -62 ps | +62 ps | -0.9 ps | 1.491 T | 1.491 T | 0.496 T | 0.501 T | 49.88% | 0.57 V | 0 |
| ff_hot | 125 MHz | 3.9923 T | -62 ps | +62 ps | -0.6 ps | 1.483 T | 1.483 T | 0.491 T | 0.503 T | 49.77% | 0.57 V | 0 |
| ff_hot | 125 MHz, 0.5 ns edges | 3.9930 T | -56 ps | +56 ps | -0.6 ps | 1.479 T | 1.486 T | 0.489 T | 0.504 T | 49.74% | 0.60 V | 0 |

The dfbbp_1 output rises 60-210 ps later than it falls, so PHI_CH's high and PHI_CHB's low widths
err by that much in opposite directions; the window takes only rising edges and errs by 1.6 ps or
less. Rows phase_glitches, phase_glitches_fast, phase_glitches_slow and phase_gap are met at every
corner. Icarus: tests/phase_tb.sv now expects PHI_CHB high while EN is low; the scramble forces
the two instantiated flip-flops' D inputs over one rising edge (the other storage elements are
written directly). Eleven slips planted in copies of the RTL (PHI_CHB reset low again, PHI_CH set
high, each flip-flop's D inverted, gm's polarity, the PHI_INT decode on the wrong Q_N, m1's D from
the wrong Q_N, b0's reset value, m0 = u1, the PHI_DSCH decode on u1, u1's latch on the other
clock phase) were each caught (26 to 769 of 795 checks missed).

The second cut through the same bench (with its own loads of the time: 5/5 fF phase wires, 20 fF
on IC), for comparison:

| corner | CK64 | PHI_CH width | CH width error | PHI_CHB low width error | PHI_DSCH | PHI_INT | gap DSCH-CH | gap INT-DSCH | CLK_OUT duty | cross_v | glitches |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 64 MHz | 3.9994 T | -9 ps | -5 ps | 1.492 T | 1.486 T | 0.489 T | 0.496 T | 50.02% | 1.02 V | 0 |
| tt | 125 MHz | 3.9992 T | -6 ps | -3 ps | 1.485 T | 1.473 T | 0.478 T | 0.492 T | 50.03% | 1.01 V | 0 |
| tt | 125 MHz, 0.5 ns edges | 3.9968 T | -26 ps | +16 ps | 1.484 T | 1.477 T | 0.482 T | 0.487 T | 50.02% | 0.85 V | 0 |
| ss_cold | 64 MHz | 3.9991 T | -15 ps | -2 ps | 1.481 T | 1.470 T | 0.485 T | 0.500 T | 50.02% | 0.89 V | 0 |
| ss_cold | 125 MHz | 3.9985 T | -12 ps | -1 ps | 1.463 T | 1.440 T | 0.470 T | 0.499 T | 50.04% | 0.89 V | 0 |
| ss_cold | 125 MHz, 0.5 ns edges | 3.9926 T | -59 ps | +42 ps | 1.456 T | 1.442 T | 0.480 T | 0.498 T | 50.02% | 0.71 V | 0 |
| ff_hot | 64 MHz | 3.9986 T | -22 ps | +5 ps | 1.492 T | 1.488 T | 0.491 T | 0.499 T | 49.96% | 1.05 V | 0 |
| ff_hot | 125 MHz | 3.9975 T | -20 ps | +7 ps | 1.485 T | 1.475 T | 0.482 T | 0.498 T | 49.93% | 1.03 V | 0 |
| ff_hot | 125 MHz, 0.5 ns edges | 3.9955 T | -36 ps | +26 ps | 1.486 T | 1.478 T | 0.486 T | 0.492 T | 49.91% | 0.86 V | 0 |

The first cut through the same bench (same rc and c0), for comparison:

| corner | CK64 | CH width error | PHI_CHB low width error | PHI_DSCH | PHI_INT | gap DSCH-CH | gap INT-DSCH | CLK_OUT duty | cross_v | glitches |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 64 MHz | -12 ps | -4 ps | 1.493 T | 1.454 T | 0.454 T | 0.545 T | 49.95% | 1.01 V | 0 |
| tt | 125 MHz | -10 ps | -3 ps | 1.486 T | 1.411 T | 0.411 T | 0.589 T | 49.90% | 1.01 V | 0 |
| tt | 125 MHz, 0.5 ns edges | -29 ps | +16 ps | 1.481 T | 1.417 T | 0.419 T | 0.583 T | 49.90% | 0.85 V | 0 |
| ss_cold | 64 MHz | -19 ps | -3 ps | 1.486 T | 1.406 T | 0.423 T | 0.581 T | 49.90% | 0.89 V | 0 |
| ss_cold | 125 MHz | -16 ps | -2 ps | 1.472 T | 1.316 T | 0.350 T | 0.657 T | 49.81% | 0.89 V | 0 |
| ss_cold | 125 MHz, 0.5 ns edges | -64 ps | +41 ps | 1.461 T | 1.322 T | 0.364 T | 0.654 T | 49.79% | 0.70 V | 0 |
| ff_hot | 64 MHz | -26 ps | +7 ps | 1.500 T | 1.470 T | 0.463 T | 0.531 T | 49.89% | 1.02 V | 0 |
| ff_hot | 125 MHz | -24 ps | +9 ps | 1.500 T | 1.442 T | 0.429 T | 0.561 T | 49.79% | 1.02 V | 0 |
| ff_hot | 125 MHz, 0.5 ns edges | -41 ps | +28 ps | 1.497 T | 1.446 T | 0.436 T | 0.555 T | 49.76% | 0.85 V | 0 |

PHI_INT now ends one latch delay after the falling edge in s7, as PHI_DSCH does in s1: both
phases are within 0.06 T of 1.5 T at every corner (the first cut's PHI_INT was 1.32 T at ss_cold,
125 MHz) and the non-overlap DSCH-CH is 0.47 T or more at 125 MHz (row phase_gap: 0.3 T). A slow
CK64 edge widens the gap between the rising and falling outputs of a dfrtp (PHI_CH 59 ps short
at ss_cold with 0.5 ns edges, the first cut 64 ps); the window opens and closes on rising edges
of equal flip-flops, and rc_window scratch runs with 0.3 ns edges moved it by under 2 ps.

The front end with the second cut (rc_window, default reltol; row rc_window within 50 ps):

| corner | window at lock | ped_uv | ic_max_v | res0_ppm | first cut, window at lock |
|---|---|---|---|---|---|
| tt | -34.2 ps | +193 uV | 0.543 V | 14.3 | -34.3 ps |
| ss_cold | -34.8 ps | +161 uV | 0.541 V | 71.9 | -34 ps |
| ff_hot | -45.2 ps | +216 uV | 0.603 V | 4.5 | -41 ps |

At reltol 1e-4 (failure 14) the two cuts agree within 1.5 ps at tt and ff_hot (-40.8 against
-40.0 ps, -45.5 against -47.0 ps) and the second is 4.3 ps shorter at ss_cold (-31.0 against
-26.7 ps). rc_memory with the second cut: 0.67 ppm at tt, 0.40 at ss_cold, 21.4 at ff_hot (the
first cut 0.37 and 17.0 ppm at tt and ff_hot in the current bench; row 100 ppm).

### Not done

- Mismatch: the c0 bench only (20 samples at tt). The crossings ran once (Crossings), with the
  front-end stand-in before the drawn kdist's wiring; no layout of the front end.
- The integrator's sampling capacitor is not on VC in these block benches (the whole loop has it).
- Phase logic: no static timing of the latches (their order is argued from thresholds in the RTL
  and checked on transistors with 0.5 ns clock edges at the three corners); no layout, so PHI_CH
  and PHI_CHB carry estimated wire only. The window is the difference of their rising delays on
  dfbbp_1, whose slow rising edge made 3 fF of extra load on PHI_CH cost 42 ps at tt (failure 17):
  about 14 ps per fF of difference between the two wires, so they must be drawn alike.
- The window at the loop's I_C/I_R (above) and C0's step at ss_cold (DR14): open, in
  signoff/pending.

## Loop blocks: sibtick_int, sibtick_v2i, sibtick_vco

Benches: int_loop (.ac, phase margin), int_xfer (preset, transfer, lock-point offset), vco_tune (f against VCTRL, K'), vco_floor (floor start).

### sibtick_vco (44 MOS, 8 MIM)
- Four differential stages. Each stage: one lvt PMOS starve source MS (20/1, a 1:1 copy of the
  IVCO diode MPD), two main inverters (lvt PMOS 1/0.35, NMOS 0.6/0.15) and two cross-coupled
  inverters at minimum size (0.42), all fed from the stage's starved node T; a 3 x 3 um MIM
  (~22 fF, about 60% of the node capacitance) on each output, so the frequency follows the MIM
  corner as C0 does.
- Starve devices and diode are lvt 20/1: at ss_cold the diode drops <= 0.82 V, leaving the V-to-I
  drain above VCTRL - Vth; L = 1 because at L = 0.5 the copies ran far above the diode at ff_hot
  (the diode sits at VSD ~0.2 V in weak inversion, the copies at ~1 V: DIBL).
- EN low: MPEN pulls IVCO to VDD (starve off), the NMOS foot MNFT (10/0.15) opens, and MPK pulls
  OP4 high, so the ring starts differential and no node has a DC path. Measured 0.02-0.18 uA from
  VDD with EN low (vco_floor, i_off_ua, V2I included).
- CK64: two inverters on OP4 (the node defined while EN is low). CK64 is high while EN is low.

### sibtick_v2i (4 MOS, 1 resistor)
- MNV nfet_01v8_lvt 10/1 degenerated by RV = res_high_po 1.41 x 135 um (~31 kOhm): ~0.33 V across
  RV at the typical lock, so the current follows 1/R like R0. lvt because the regular device left
  code 0 at ss_cold above the VDD - 0.3 V ceiling.
- MNC 4/0.15, gate EN: the EN switch, and a cascode for MNV.
- Floor: IB_V2I (2 uA) into MNFB 2/2, copied 1:1 by MNF into the same node: the ring runs at
  11.4 MHz (CK64) at ss_cold with MNV off, 18.3 MHz at tt, 29.2 MHz at ff_hot.

### sibtick_int, second cut (48 MOS, 5 MIM, 5 resistors)
- C_S 12.6 um MIM (~325 fF), C_INT 12.4 um MIM (~318 fF): C_S/C_INT = 1.03 (the first cut and the
  second cut's first version had C_INT 10.8 um, 1.35: whole-loop failure 5). C_S's top plate SB is
  the plate whose charge is integrated; its bottom plate SA is driven (VC in INT, VR in XFER).
- SB has NMOS switches alone (0.84/0.15), to VR in INT (MSB1) and to VINV in XFER (MSB2): both ends
  sit at V_R in both phases (>= 0.35 V of overdrive at ss, -40 C). The two are equal, so at lock
  the channel charge each leaves on SB nearly cancels. A half-size dummy MDV on VINV, gated by the
  local complement of PHI_XFER, gives back the half of MSB2's channel that the OTA would
  otherwise move within XFER.
- SA has transmission gates (NMOS 0.84/0.15, lvt PMOS 0.84/0.35), VC swinging well past V_R while
  the loop acquires. Their gates are made in the cell: GI = PHI_INT OR (PHI_INT delayed), GX the
  same for PHI_XFER, the delay a res_high_po 0.35/15 into a 5.5 um MIM: SA closes with the phase
  and opens 0.8 ns (ff, 125 C) to 1.8 ns (ss, -40 C) after SB (bottom-plate order), so its switch
  charge never reaches SB or VINV. The complements are made locally one inverter after each
  phase: the phase cell's PHI_XFERB leads PHI_XFER by ~0.5 ns, which fired a complement-driven
  device before the main switch opened. PHI_INTB and PHI_XFERB reach the cell but are not used.
- OTA: lvt PMOS input pair 36/0.8 with bodies on the tail (12 uA tail, moderate inversion, gm
  ~70 uS), folded into an NMOS low-voltage cascode mirror (MN1/MN2 6/2, gates on D1; cascodes 6/1),
  PMOS cascoded sources on top (6 uA each). Core 24 uA, bias 3 x 1 uA from IB_INT (2 uA into
  MB0): ~29 uA with IB_INT.
- The fold nodes sit at VGS of MB2A, an lvt replica of the V-to-I device, so the lowest output
  (fold node + one Vdsat) sits near the V-to-I cut-off + 0.1 V; the highest is VDD minus the top
  source and cascode Vdsat. These are the clamps: swing limits of the output stage, without a
  device that conducts inside the range (failure 4 below).
- CL (8 um MIM, ~133 fF) from VCTRL to VSS keeps the OTA stable while C_S is away (hold phase
  margin 63-66 deg, scratch runs with C_INT 10.8 um); smaller than the first cut's 214 fF, so the transfer settles faster.
- Preset while EN is low: MPP (lvt switch on while EN low) feeds ~250 kOhm into MPD, an lvt diode
  like the V-to-I device; RP1/RP2 take 0.80 of its VGS to VCTRL through MSV, and MSI holds the
  inverting node at VSS. When EN rises the OTA holds C_INT's charge, so VCTRL starts at
  V_R + 0.80 VGS: it tracks the V-to-I threshold (process, temperature) and V_R (which follows
  VBE, like the lock VCTRL). ~5 uA from VDD while EN is low, none after.

### Figures (schematic)

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| int_loop | pm_deg (row >= 45) | 81.2 | 86.8 | 79.5 |
| int_loop | ugf_mhz (transfer) | 15.6 | 13.8 | 16.2 |
| int_loop | a0_db | 67.4 | 66.8 | 57.1 |
| int_loop | vos_mv (DC, at the lock VCTRL) | -0.06 | -0.10 | -0.01 |
| int_loop | beta | 0.46 | 0.47 | 0.45 |
| int_xfer | vctrl_pre_v (preset, 300 ns after EN) | 0.903 | 0.969 | 0.826 |
| int_xfer | start_err_pct (VCO vs typical lock) | +10.9 | +1.3 | +22.4 |
| int_xfer | vos30 / vos64 / vos125_mv (lock-point offset at CK64 30, 64, 125 MHz) | +0.16 / +0.13 / -0.18 | +0.13 / +0.12 / +0.22 | -0.04 / -0.07 / -0.17 |
| int_xfer | mid125_mv (the same at mid-INT, where the lock proof samples) | -0.40 | +0.25 | -0.48 |
| int_xfer | eta30 / eta64 / eta125 (share moved in one XFER) | 0.99 / 0.93 / 0.74 | 0.98 / 0.86 / 0.60 | 0.99 / 0.95 / 0.78 |
| int_xfer | residue_pct at CK64 = 125 MHz | 30 | 47 | 26 |
| int_xfer | cs_over_ci | 1.032 | 1.032 | 1.032 |
| vco_tune | vctrl_lock_v | 0.845 | 0.970 | 0.701 |
| vco_tune | kprime_per_v | 1.78 | 1.71 | 1.92 |
| vco_tune | i_lock_ua (V2I + VCO) | 59.0 | 48.0 | 72.3 |
| vco_floor | f_floor_mhz | 18.3 | 11.4 | 29.2 |
| vco_floor | t_first_ns (first CK64 edge after EN) | 78.6 | 134.1 | 45.3 |
| vco_floor | i_off_ua (EN low) | 0.03 | 0.02 | 0.18 |

With the core's wire loads in these benches too (spice/sibtick_wires.spice: VCTRL, IVCO, CK64, VR,
VC and the phases; int_xfer's phase loads now the wires plus the other cells' inputs), reruns of
2026-12-22 moved no figure of the table by more than its last digit but these: vco_floor
t_first_ns 80.8 / 137.5 / 46.1, int_loop pm_deg 81.3 / 86.7 / 79.7 (unchanged), int_xfer vos30 /
vos64 / vos125 +0.16 / +0.12 / -0.19 mV at tt, +0.13 / +0.12 / +0.22 at ss_cold, -0.03 / -0.08 /
-0.16 at ff_hot, vco_tune i_lock_ua 60.1 / 48.8 / 73.8.

The int rows are the second cut's, run on 2026-12-22 with C_INT 12.4 um (int_loop; int_xfer, whose phases come from
sibtick_phase on transistors, 18 frames at each CK64). int_xfer at ff, 1.98 V, -40 C (`--at
temp=-40`, the fast, cold end where the first cut failed the lock proof), with C_INT 10.8 um:
vos30 / vos64 / vos125 -0.18 / -0.18 / -0.37 mV, mid125 -0.64 mV, eta 1.00 / 0.96 / 0.80.

Preset accuracy: the VCO starts +10.9% (tt), +1.3% (ss_cold), +22.4% (ff_hot) from the typical
code's lock (the first cut: -3.0, -14.1, +10.5%); the preset tracks the V-to-I threshold and V_R,
not the supply. The ff_hot start is outside the +-15% aimed at (open item); the settle row, which
it costs, is met there with a wide margin (whole-loop figures above).

Power at tt: V-to-I + VCO 59 uA at lock (vco_tune), integrator ~29 uA (IB_INT included, from the
OTA's design currents).

#### VCO tuning (CK64 in MHz at VCTRL, V-to-I + VCO, 30 fF load)

| VCTRL (V) | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.7 | 27.4 | 37.1 | 47.7 | 58.8 | 70.2 | 81.9 | 93.9 | 105.9 | 118.0 | 130.0 |
| ss_cold | 11.6 | 13.9 | 19.8 | 27.4 | 35.6 | 44.0 | 52.6 | 61.2 | 69.8 | 78.3 | 84.5 |
| ff_hot | 41.8 | 54.8 | 69.8 | 85.8 | 102.3 | 119.0 | 135.8 | 152.5 | 168.9 | 184.8 | 200.2 |

Lock VCTRL (typical code / code 0 / code 511): tt 0.845 / 1.037 / 0.654 V; ss_cold 0.970 / 1.173 /
0.775 V (ceiling VDD - 0.3 = 1.32 V); ff_hot 0.701 / 0.883 / 0.519 V (floor of the output ~0.45 V).
K' (1/V): tt 1.78 / 1.38 / 2.48; ss_cold 1.71 / 1.28 / 2.45; ff_hot 1.92 / 1.44 / 2.60.
V-to-I + VCO current at the typical lock: 59 uA (tt), 48 uA (ss_cold), 72 uA (ff_hot).

### Design failures met
1. VCO at W/L 4/1 starve devices: at ss_cold the diode dropped ~0.97 V, the V-to-I left saturation
   and the curve flattened at 64 MHz (code 0 needs 67.5 MHz). Fix: 20/1 lvt diode and copies.
2. At L = 0.5 the starve copies drew several times the diode current at ff_hot (DIBL in weak
   inversion): ring current 46 uA on a 3 uA floor. Fix: L = 1.
3. A floating ring output left the CMOS output inverter half on with EN low (40 uA). Fix: NMOS
   foot switch, kick PMOS on OP4, output taken from OP4.
4. Source-follower clamps on VCTRL leak exponentially inside the range; any DC current at VCTRL
   becomes I/gm of lock-point offset (a clamp 70 mV away gave ~17 mV). Fix: the output stage's own
   swing limits, set by the replica fold-node bias.
5. Integrator loop: no port cuts it. The closed-loop estimate T = H/(H0 - H) is wrong here (C_S
   and C_INT feed VR forward into VCTRL). int_loop solves the two-node loop from two AC current
   injections (VCTRL, VINV) and a bench copy of C_INT.
6. PMOS low-voltage cascode mirror on top failed at ff_hot (lvt |Vth| ~0.35 V leaves no window for
   two Vdsat): 2.4 mV systematic offset. Fix: the mirror moved to the NMOS fold (VGS ~0.5-0.8 V).
7. NMOS cascodes 12/2 put ~140 fF on the fold node (pole ~50 MHz). Fix: 4/1.
8. Hold phase (C_S away, feedback factor ~0.9) was unstable (PM -41 deg at 100 MHz): VCTRL rang
   +-0.1 V in transient. Fix: CL on VCTRL; PM in hold 75 deg (scratch).
9. OTA start-up after EN slews VCTRL up before settling (~50 ns); the preset holds because the
   inverting node stays inside the rails (no junction takes the charge).

10. First cut of the integrator: lock-point offset at the fast, cold end. The first cut had
    transmission gates on both plates of C_S, driven by the phase cell's complements, and an 8 uA
    tail: int_xfer's lock-point offset was -0.88 / -0.40 / -1.38 mV (tt, ss_cold, ff_hot, CK64
    125 MHz), and in the whole loop at ff, -40 C, code 0 (CK64 113 MHz) V_C - V_R read -2.16 mV at
    mid-INT, beyond the lock proof's 2 mV (bracket rows without a value). Causes: the switches'
    channel charge on both plates of C_S and on VINV, PHI_XFERB leading PHI_XFER by ~0.5 ns, and a
    transfer that left up to 67% of its step unsettled at 125 MHz (the charge still moving at the
    end of XFER). Fix (second cut above): NMOS switches alone on the integrated plate, equal and
    opening first; the driven plate opening ~1 ns later from locally delayed phases; a half-size
    dummy on VINV; local complements; tail 12 uA and CL 133 fF. The offset is now within
    +-0.37 mV at every corner and at -40 C on the fast corner, and the same bracket run reads
    0.42 mV at code 0.
11. Lock-point offset at a passive crossing (the design review, DR19). Bracket bench at code 511
    with fast transistors and R and C high, 1.62 V, 125 C: the loop locked steadily at CK64
    ~33 MHz but V_C - V_R at mid-INT read 2.07 mV, beyond the lock proof. Cause, found in a
    scratch whole-loop run of that case (2.6 us, 2026-12-22): VCTRL locks at 0.459 V there, and
    through the whole hold phase the OTA's inverting node sat 1.96 mV above V_R (V_C - V_R in
    INT -2.03 mV): near the foot of its output swing the NMOS output cascode MNC2 leaves
    saturation and the OTA needs an input offset to hold VCTRL. int_xfer at that crossing, whose
    VCTRL sits near 0.75 V, showed no offset (vos30 -0.01 mV): the offset belongs to the level,
    not to the switches or leakage. A DC sweep of the OTA (int_loop's operating point with VCTRL
    moved, scratch) gave 3.6 / 2.0 / 1.43 / 0.65 / 0.11 mV at VCTRL 0.40 / 0.44 / 0.46 / 0.50 /
    0.60 V at that crossing. Fix: MB2B, which sets the cascode gates VCN, widened from 1.33/1 to
    8/1 (an eighth of MNC's current density, was 0.75), so the fold nodes and the output's foot
    sit lower; the offset at 0.46 V is 0.44 mV with 4/1 and 0.29 mV with 8/1 (int_loop,
    `vos_low_mv`, ff_hot at 1.62 V), and in the same scratch whole-loop run V_C - V_R in INT
    reads -0.70 mV (4/1) and -0.47 mV (8/1), the inverting node +0.64 and +0.41 mV. The case is
    kept as the project row `int_offset_low` (int_loop at ff_hot, 1.62 V; before the fix the
    same figure read 1.57 mV at 1.98 V). Tried and not kept: halving the V-to-I's floor current
    (MNF 1/2), which lifts every lock level by ~45 mV (the curve moved down ~5 MHz everywhere),
    moved the crossing's lock to 0.504 V (offset 0.84 mV with MB2B 1.33/1) and the fast corner's
    preset start from +22% to +12%, but put code 0 at ss_cold at 1.225 V, 95 mV from the
    ceiling at 1.62 V: it trades the top of the range for the bottom, where the OTA's own
    output stage was the cause.

### Unmet, open
- Transfer settling at CK64 = 125 MHz: eta 0.60-0.78 and 26-47% of the XFER step still on VINV at
  the end of XFER (int_xfer); 0.86-0.95 at 64 MHz. It lowers g at code 0 on the fast corner (the
  g table) but no longer moves the lock point.
- A0 at ff_hot 57 dB (67 dB at tt and ss_cold).
- Preset at ff_hot +22.4% from the typical code's lock (aimed at +-15%).
- OTA current ~29 uA against the plan's ~8 uA; V-to-I + ring 59 uA at tt. The whole loop is
  within its power row (whole-loop figures).
- Lower swing limit vs code 511: the lowest lock met is 0.457 V (code 511, fast transistors with R
  and C high, 125 C, 1.62 V, a crossing), where the OTA's offset is 0.29 mV (failure 11).
- Crossings not run. No mismatch run of these blocks.

## Crossings

`make crossings` (benches/crossings.toml: the sign-off configuration with six more corners), run
once on 2026-12-22 on the committed schematics with gen and kdist extracted, outside CI: each
block's shortest bench at every crossing corner with no mismatch, then the bracket bench (codes 0
and 511, whole loop) at four of them, each at -40 and 125 C (its row's temperatures). The
corners: ss_cold_hv (ss, -40 C, 1.98 V, R and C high), ff_hot_lv (ff, 125 C, 1.62 V, R and C low),
ss_rclow_cold / ss_rclow_hot (ss, R and C low, 1.62 V, -40 / 125 C), ff_rchigh_cold /
ff_rchigh_hot (ff, R and C high, 1.62 V, -40 / 125 C). The front-end benches (rc_window, c0,
phase_timing) ran with the output stand-in before the drawn kdist's wiring went into it (below,
"kdist's drawn wiring on IC"): IC carried about 110 fF less there than the drawn cell gives it.

Block benches (the rows' figures; limits are the project rows' at the signed-off corners):

| bench, figure | ss_cold_hv | ff_hot_lv | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | row |
|---|---|---|---|---|---|---|---|
| gen_loop pm_ptat / pm_ctat (deg) | 87.0 / 69.7 | 86.8 / 82.7 | 87.2 / 71.8 | 86.8 / 82.4 | 87.1 / 70.5 | 86.7 / 81.9 | >= 45 |
| gen_loop err_ptat / err_ctat (mV) | 0.030 / 0.079 | 0.047 / 0.188 | 0.035 / 0.079 | 0.073 / 0.123 | 0.021 / 0.148 | 0.034 / 0.187 | <= 0.3 |
| gen_start i_min (uA, 1 ms ramp) | 1.61 | 1.85 | 2.14 | 1.91 | 1.56 | 1.39 | >= 1.0 |
| gen_start idd_gen (uA) | 8.27 | 11.37 | 10.97 | 11.72 | 8.00 | 8.54 | <= 12 |
| kdist_rout rout_ir / rout_ic (MOhm, 0..0.6 V) | 138 / 146 | 59.7 / 50.9 | 55.0 / 59.5 | 63.0 / 55.6 | 84.3 / 90.3 | 74.4 / 70.9 | >= 50 |
| kdist_en settle (ns) | 45.6 | 47.2 | **313.2** | 48.6 | 47.4 | 51.2 | <= 300 |
| kdist_en ic_max_v (V, to 3 us) | 0.532 | 0.538 | **0.760** | 0.574 | 0.559 | 0.421 | (0.6, IC's range) |
| int_loop pm (deg) / vos at VCTRL 0.46 V (mV) | 81.4 / 1.44 | 79.9 / 0.29 | 86.1 / 1.38 | 81.6 / 0.32 | 83.1 / 0.72 | 80.5 / 0.29 | >= 45 / +-0.5 at ff_hot |
| c0 f_code0 / f_full (MHz, R0 C by the kit's law, -40 C) | 34.28 / 16.21 | 56.71 / 29.69 | 56.52 / 30.15 | 56.52 / 30.15 | 34.28 / 15.97 | 34.28 / 15.97 | >= 33.87 / <= 30.16 |
| c0 f_code0 / f_full at 125 C | 34.13 / 16.22 | 56.43 / 29.69 | 56.22 / 30.15 | 56.22 / 30.15 | 34.14 / 15.97 | 34.14 / 15.97 | same |
| rc_window win_lock (ps, I_C = I_R) | 12.4 | 48.3 | 47.1 | **84.6** | 21.5 | 30.9 | +-50 |
| rc_window res0 / res511 (ppm) | 13.0 / 0.001 | 21.6 / 0.080 | 2.7 / 0.001 | **173.9** / 0.032 | 10.4 / 0.001 | **305.6** / 0.124 | <= 100 |
| rc_window ic_plan (V) / overdrive (mV) | 0.568 / 737 | 0.415 / 767 | **0.627** / 377 | 0.427 / 711 | 0.582 / 433 | 0.401 / 767 | <= 0.6 / >= 350 |
| c0 largest step (%, code) | **0.217** (0) | 0.177 (7) | 0.171 (0) | 0.169 (1) | **0.224** (0) | **0.222** (0) | <= 0.2 |
| phase_timing glitches / window (ps) at CK64 64 MHz | 0 / +0.2 | 0 / -1.0 | 0 / -1.6 | 0 / -1.0 | 0 / -2.8 | 0 / -1.0 | 0 |
| vco_tune CK64 at VCTRL 0.8 / 1.2 / 1.4 V (MHz) | 37.2 / 70.6 / 87.4 | 100.5 / 165.5 / 191.8 | 53.4 / 110.9 / 135.0 | 77.9 / 139.9 / 161.3 | 49.1 / 87.1 / 105.5 | 68.7 / 108.7 / 125.9 | - |
| vco_floor f_floor (MHz, VCTRL at its floor) | 12.4 | 28.8 | 14.7 | 20.4 | 17.3 | 23.0 | - |

(Bold: outside the row's limit. The c0 bench's own bracket figures are in the rows above; the
rows judge them only at ss_cold and ff_hot. The window and the residues are from the stand-in
without the drawn wiring.)

What the crossings showed, and what was done:
- **IC's headroom with slow transistors and low R (ss_rclow_cold)**, the case the plan expected:
  I_R and I_C rise to 55 uA (R_BC low), the steering switch drops 97 mV at that current and
  -40 C, and IC sits at 0.627 V while charging (rc_window's ic_ch_v; the row holds 0.6 V at
  ss_cold), 0.76 V at its peak in kdist_en; I_C/I_R settles in 313 ns after EN against the 300 ns
  budget. Not mended: more headroom at IC needs a lower V_R or wider steering switches, and the
  switches set the charge window that DR12 balanced. Listed in signoff/pending
  (`crossing_ic_headroom`); the whole loop at this crossing is in the bracket runs below.
- int_loop's offset with VCTRL held at 0.46 V is 1.4 mV at the slow, cold crossings, but the loop
  never locks that low there (the slow corner's lowest lock is 0.78 V); at ff_rchigh_cold, where
  code 511 locks lowest, 0.72 mV; the bracket runs' lock error is the figure that counts.
- kdist's output resistance is least at ff_hot_lv, 50.9 MOhm at 0.6 V (row 50 MOhm, judged at
  ss_cold); the generator's loops keep 69.7 deg or more.
- The charge window at slow transistors, low R and C and 125 C reads +84.6 ps at lock with
  I_C = I_R (row +-50 ps at the signed-off corners), and the discharge leaves 174 ppm at code 0
  there and 306 ppm at fast transistors with high R and C at 125 C (row 100 ppm): both hot
  crossings, where leakage and the switch resistances move apart. Not mended here; listed in
  signoff/pending (`crossing_window_hot`); the bracket runs give the whole loop there.
- C0's largest step passes 0.2% at every crossing with high capacitors (0.217-0.224% at code 0),
  as at ss_cold: the same cause, the unit's share of C(0) at the high cap corner (pending row
  `c0_step` and its analysis).
- The VCO reaches CK64 113 MHz (code 0 at ss with low C) at VCTRL about 1.21 V at ss_rclow_cold;
  whether the integrator gets there at 1.62 V is the bracket run's question.

Bracket bench (whole loop, codes 0 and 511; each frequency with its lock proof), 2026-12-22:

| crossing | code 0 at -40 / 125 C (MHz) | code 511 at -40 / 125 C (MHz) | largest verr (mV) | rows |
|---|---|---|---|---|
| ss_cold_hv | 34.251 / 34.156 | 16.162 / 16.212 | 0.99 (code 0, 125 C) | met (>= 33.6, <= 30.4) |

Only the first of the four bracket crossings finished in this session: the runs at ff_hot_lv,
ss_rclow_cold and ff_rchigh_cold (12 whole-loop runs, with the VCO's top at ss with low C, the IC
headroom case and DR19's case at ff with R and C high) shared the machine with the CI run and were
stopped unfinished, so their whole-loop results are not recorded here. DR19's own case is held by
the project row `int_offset_low` (its cause, fixed at the integrator). The three stand in
signoff/pending (`crossings_bracket`).

## The model, the calibration logic and its flow

The calibration is judged on a real-number model of the loop (`model/sibtick_model.sv`), whose
parameters come from block runs that each bench makes itself; the SAR (`rtl/sibtick_cal.sv`) runs
on the model's CLK_OUT in Icarus. Transistor runs keep CODE on pins. Figures in this section are
from `signoff sim signoff/sibtick.toml BENCH` on 2026-12-22 (gen and kdist extracted, the other
cells schematic), unless a line names another run.

### The model (model/sibtick_model.sv)

Frame by frame, as in the architecture's equations, with t_ck = 1/f_ck64(VCTRL):

    t_CH = 4 t_ck + t_win,   V_C = I_C t_CH / C0(code),   V_R = I_R R0
    VCTRL += eta (C_S / C_INT) (V_C - V_R - V_os)        (held inside the clamps)
    C0(code) = C(0) + the increments of the set bits

so at lock f_OUT = 2 / (C0 (I_R R0 + V_os) / I_C - t_win). Every quantity is interpolated in
temperature between the parameter file's rows (-40, 0, 27, 85, 125 C); the VCO curve linearly in
VCTRL. CLK_OUT is CK64/2; while EN is low CLK_OUT is low and VCTRL sits at the preset. The model
reads its file once (from its PARAMS parameter or a +PARAMS plusarg) and stops with $fatal on any
line it cannot read, a missing row or field, or no final `end` (tests/model.test).

The parameter deck (`benches/params.sp`, run by `scripts/params.tcl`, which writes the file) is one
ngspice process that sources six parts in turn, each the corner's header, the cells as signoff
netlists them and one shortened block bench; under mismatch each part carries the sample's draw:

| part | from | gives | left out |
|---|---|---|---|
| params_bias | kdist_temp (op at each T) | I_R, I_C (TC1 16, TC2 4), R0 = V_R/I_R | - |
| params_c0 | c0 (its method, one transient a code) | C(0) and the nine increments at the corner's temperature, charged to V_R(T); C(0) and C(511) at the others | the increments' own TC (scaled by C(511) - C(0)) |
| params_win | rc_window (chain a against r1) | t_win at the corner's temperature with the lock's currents and period; its slope against the dump level less V_R, for the other temperatures | the phase logic's delay TC; frame 1, steps of 0.1 ns (16.0 against 20.0 ps at tt) |
| params_int | int_xfer, 10 frames, phases from sources | eta, C_S/C_INT, preset | eta's change with the frame rate |
| params_intdc | int_loop (op at each T) | V_os (the OTA's DC offset; under mismatch the sample's), clamps | the switches' charge injection (at most 0.015% of f by int_xfer) |
| params_vco | vco_tune | CK64 against VCTRL, 8 points a temperature | - |

One run costs 40-48 s of ngspice CPU at the corners without mismatch and 50-76 s with it (the 60
cal runs of the mismatch run below averaged 53.7 s, side by side on a loaded machine); rc_window
alone takes 137 s at one temperature, which is why the window is taken at one temperature and
moved along its measured slope (6.1 ps/mV at tt).

Model against the transistors (the model's f from the parameter deck at each corner, no mismatch;
the transistors' from the loop and bracket benches of the CI run of 2026-12-22, extracted gen and
kdist):

| corner, code, T | model (MHz) | transistors (MHz) | difference |
|---|---|---|---|
| tt, 178, 27 C | 31.963 | 32.006 (agree bench: 32.005) | -0.135% (agree: -0.131%) |
| ss_cold, 178, -40 C | 24.611 | 24.619 | -0.034% |
| ff_hot, 178, 125 C | 43.188 | 43.254 | -0.153% |
| ss_cold, 0 / 511, -40 C | 34.134 / 16.169 | 34.199 / 16.155 | -0.19% / +0.08% |
| ss_cold, 0 / 511, 125 C | 34.064 / 16.209 | 34.103 / 16.211 | -0.11% / -0.01% |
| ff_hot, 0 / 511, -40 C | 56.684 / 29.664 | 56.915 / 29.670 | -0.41% / -0.02% |
| ff_hot, 0 / 511, 125 C | 56.781 / 29.826 | 56.894 / 29.883 | -0.20% / -0.19% |

The agree bench in the CI run of 2026-12-22 (clean clone of commit 8fcf969), each corner's
parameter deck against its own whole-loop run at code 178: df_pct 0.131 / 0.032 / 0.156% at tt /
ss_cold / ff_hot (model 31.963 / 24.611 / 43.188 MHz, loop 32.005 / 24.619 / 43.255 MHz; row 0.3%).

Over -40..125 C at each corner's 32 MHz code (178 / 20 / 417) the model's offset from the drift
runs moves by at most 0.06% (model drift at tt 0.075% against the transistors' 0.084%). Not
closed: the near-constant -0.13 to -0.15% at tt and ff_hot (in the tt whole-loop run V_R during
INT agrees with the bias part within 0.01%, so the shortfall is in the charge that I_C delivers in
CH; the extracted kdist's I_C as its output swings is the suspect, and no block bench measures
it), and code 0 at ff_hot, -40 C (-0.41%, CK64 113 MHz; no row judges the model there). The
settle time of the model from EN (0.38 / 0.34 / 0.54 us) is shorter than the transistors' (0.67 /
0.94 / 0.59 us): the model has no bias start-up; the SAR waits 8 us before its first count. The
clamps come out at the OTA's DC swing (0.04-1.80 V at tt), not the design's levels.

### The calibration logic (rtl/sibtick_cal.sv)

MSB first over 9 bits; each trial waits for lock (8 REF_CLK periods before the first count, 2
after each code step) and counts CLK_OUT over 64 REF_CLK periods (2048 at 32 MHz); a count above
2048 keeps the bit. After bit 0 the search holds c*, the highest code counting above 2048; the
bit-0 trial counted c* or c* + 1, a tenth count takes the other, and the code whose count is nearer
2048 is kept (c* on a tie; none at c* = 511). The whole search is 8 + 64 + 8 x 66 + 66 = 666
REF_CLK periods: 665.5 us from EN at every corner, sample and temperature of the cal bench.

Clock domains: the FSM, the count and the watchdog run on CLK_OUT; only one-bit levels cross.
REF_CLK passes a two-flip-flop synchronizer and two more samples, and the filtered level changes
only when three samples in a row agree, so a pulse shorter than a CLK_OUT period never passes
(each true edge arrives four or five CLK_OUT cycles late, the same for every edge: the 64-period
window is counted to +-1 cycle, 0.05%); an edge detector gives the count's start and stop pulses.
EN: CLK_OUT stops while EN is low, so the FSM cannot sample EN falling; two flip-flops form a
reset synchronizer whose asynchronous clear is RST_N & EN, so the EN-low flag sets at once and
releases on the second CLK_OUT edge after EN returns; the FSM then aborts a search under way (CODE
178) and restarts from the MSB. The watchdog counts CLK_OUT cycles since the last REF_CLK edge;
after 256, only while DONE is low, CODE returns to 178 and the search restarts from the MSB at
REF_CLK's next edge. After DONE, CODE and DONE hold until RST_N. Every one of the 73 flip-flops is
cleared by RST_N; there are no latches. Synthesis to sky130_fd_sc_hd: 484 cells (Yosys and ABC,
the reset bench), 631 in the flow's final netlist.

The error with and without the neighbour's count, over the 20 mismatch samples of each corner
(cal bench, calibration at each of -40, 0, 27, 85, 125 C; error_sar_pct is the model's f at c*):

| corner | error after calibration (max) | one-sided search, at c* (max) | codes found |
|---|---|---|---|
| tt | 0.096% | 0.182% | 162-191 |
| ss_cold | 0.119% | 0.238% | 19-39 |
| ff_hot | 0.086% | 0.133% | 415-456 |

Row cal_error (<= 0.3%): met, 0.119% at worst. Stretch row cal_time (<= 800 us): 665.5 us. Stretch
row drift_mismatch (<= 0.5%, calibrated at 27 C, CODE held): 0.442% at tt, 0.583% at ss_cold,
0.712% at ff_hot (9 of 60 samples above 0.5%): unmet, listed in signoff/pending. In ff_hot's
sample 10 (0.712%) the integrator OTA's offset is -6.1 mV at -40 C and -5.8 mV at 125 C (1.7% of
V_R; nominal +0.09 to +0.005 mV), so a few tenths of a mV of offset TC and I_C/I_R's mismatch TC
add to the nominal 0.42% drift of that corner. No attempt at it has been made.

### The benches

- `cal` (scripts/cal.tcl): the parameter deck with the sample's mismatch, then benches/cal_tb.sv
  (SAR and model): a power-up and calibration at each temperature, CLK_OUT's frequency over 100 us
  after DONE; then a calibration at 27 C with the temperature moved to each of the five, CODE
  held. error_pct, error_sar_pct, drift_pct, time_us: each the worst over temperatures; signoff
  takes the worst over samples. 20 samples at each corner; one run about 54 s of CPU.
- `agree` (scripts/agree.tcl): the parameter deck and one whole-loop run at code 178 (trimmed.sp,
  3.1 us) side by side, then the model at code 178 and the corner's temperature
  (benches/agree_tb.sv, f from CLK_OUT over 10-30 us). df_pct 0.131 / 0.032 / 0.156% (CI run,
  above).
- `logic` (scripts/logic.tcl, benches/logic_tb.sv): self-checking, on the parameter files of the
  deck's runs at ss_cold, tt and ff_hot without mismatch (tests/cases/model/): a normal search
  (DONE within 800 us, the final code the model's best code or a neighbour, CLK_OUT within 0.3% of
  32 MHz), EN toggled after DONE, EN falling mid-search, REF_CLK absent, late (from 300 us), runt
  (3 ns pulses across CLK_OUT edges) and stopped after DONE, RST_N mid-search: failures = 0, 21 s.
- `reset` (scripts/reset.tcl, benches/reset_tb.sv): Yosys synthesizes the RTL to sky130_fd_sc_hd
  in the bench's folder; the same bench runs on the RTL and on the gate netlist with the kit's
  functional models: outputs held in reset with the clock stopped and EN, REF_CLK unknown, right
  after release, and on every CLK_OUT edge for 120 us running: unknown_outputs = 0. A copy with
  CODE left out of the reset gave 54.
- `flow` (flow/flow.tcl, flow/config.mk, flow/constraint.sdc): the kit's stock ORFS flow on
  sky130hd, CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 130 x 130 um die, 45%
  placement density; CLK_OUT 17.0 ns (code 0 at ff_hot locks at 56.9 MHz), REF_CLK 1000 ns in an
  asynchronous group, 5% derate early and late; each corner timed alone with OpenSTA on the final
  netlist and SPEF: route_violations 0, setup slack 7.84 ns (slow), hold slack 0.157 ns (fast,
  between the REF_CLK synchronizer's flip-flops); 2.9 min on 2 cores.
- Planted faults: one of sibtick_c0's four fixed plates left out (tests/faults/
  c0_fixed_plate_missing.patch): at ff_hot code 511 then locks at 33.6 MHz (125 C) by the model,
  so calibration cannot reach 32 MHz and row cal_error fails; the SAR's comparison inverted
  (tests/faults/cal_compare_inverted.patch): the logic bench counts 63 failures.

### Jitter estimate (benches/jitter.sp, make jitter)

ngspice has no periodic noise analysis and its devices are silent in transient, so the period
jitter is an estimate from .noise, and only of the part that .noise reaches: the noise of the
current that sets the ring's delay. VCTRL is held at the level where CK64 runs at 64 MHz (the
calibrated loop: 0.845 / 1.11 / 0.565 V at tt / ss_cold / ff_hot, from the VCO tuning table
above); the V-to-I drives bench copies of the ring's input diode and two of its stage tails
(lvt 20/1, as sibtick_vco draws them). The sum and difference of the two tail currents split the
noise common to all four stages (V-to-I, its degeneration, the diode) from a tail's own; a CLK_OUT
period T (16 stage delays, 4 in each stage) averages them with the weight sinc^2(pi f T):
sigma_T/T = sqrt(var_common + var_own/4) / I_tail, integrated from 1 kHz to 10 GHz, taking a
stage delay as C dV / I_tail.

| corner | I_tail (uA) | common / own noise at 1 MHz (pA/sqrt(Hz)) | sigma_T / T | sigma_T at 32 MHz |
|---|---|---|---|---|
| tt | 10.63 | 2.30 / 1.40 | 832 ppm | 26.0 ps |
| ss_cold | 13.86 | 2.28 / 1.53 | 633 ppm | 19.8 ps |
| ff_hot | 6.98 | 2.34 / 1.24 | 1270 ppm | 39.7 ps |

(`make jitter`, 2026-12-22, V-to-I schematic.) Left out: the switching devices' noise while a
stage switches (no small-signal analysis reaches a running ring), the integrator's noise on VCTRL
(sampled once a frame and held on C_INT), and IB_V2I's own noise (an ideal 2 uA source here). The
figures are therefore a lower bound on the period jitter, not a prediction of it.

### Design failures met (cause, fix)

1. The runt case of the logic bench passed on a copy of the SAR with its runt filter removed: its
   3 ns pulses fell between CLK_OUT edges and were never sampled, so the case tested nothing.
   Fix: each runt is placed across a CLK_OUT rising edge (one every 7.3 us); the copy without the
   filter then ends at code 108 (+11.5%) and the case fails it, while the design passes.
2. The window taken at one temperature left the model 0.45% from the transistors at ss_cold,
   125 C: the window follows I_C/I_R through IC's capacitance (signoff/pending: dump_level). Fix:
   its slope against the dump level less V_R is measured (a second chain at code 128), and each
   temperature's window is moved along it by (I_C - I_R) R0 of the bias part.
3. C0's transients were stopped as soon as V_C crossed the lock level to save time; the next
   temperature's transient then failed to converge. The early stop was removed.
4. The flow's hold repair buffered RST_N (an asynchronous input checked for hold against
   CLK_OUT). Fix: hold is not checked from EN and RST_N (set_false_path -hold), both asynchronous
   to CLK_OUT and taken in through synchronizers.
5. Detailed routing at 55% placement density took 247 s, two minutes of it on one tile; at 45%
   it takes 97 s of a 2.9 min flow.
6. scripts/agree.tcl printed the model's and the transistors' frequencies before it found the
   transistor frequency unusable (its test with a frequency of 0 caught it): the figure is now
   computed, and checked, before anything is printed.

## Open items in one place

The rows and parts not met or not built stand in `signoff/pending`, which CI prints. Beyond
those, seen in these runs and left as they are for now:
- Standby current with EN low: 94 uA at tt (gen and kdist keep running, their outputs steered to
  VSS, so that EN does not kick the bias lines).
- The charge window is +29 / +23 / +11 ps at lock with I_C = I_R (row +-50 ps, with the drawn
  kdist's wiring in the output stand-in), but follows I_C/I_R through IC's capacitance, which the
  drawn kdist doubles to about 210 fF: a TC that the K-fit takes in with the schematic's smaller
  C_IC (signoff/pending: dump_level). The window moves about 14 ps per fF of difference between
  the PHI_CH and PHI_CHB wires: the two must be drawn alike.
- IC reaches 0.599 V at ss_cold against the 0.6 V that I_C's cascode needs (row `rc_ic_range`),
  and 0.627 V at the crossing of slow transistors with low R and C (signoff/pending:
  crossing_ic_headroom); the steering overdrive is 377 mV against 350 mV at ss_cold.
- The lock error at ff_hot is 1.32 mV on the extracted core (0.40 mV on the schematic), inside the
  proof's 2 mV; not traced to its source.
- The integrator's transfer leaves 26-47% of its step at CK64 125 MHz (g falls with it at code 0
  on the fast corner, 0.39), its preset starts the ring 22% fast at ff_hot, and g at the typical
  code on the fast corner is 0.58, below the plan's 0.6.
- The phase counter is a binary LSB with a 2-bit Gray (Johnson) upper state, all 8 codes on the
  cycle, rather than a plain binary count; the plan's requirement (fully decoded, every state
  legal, reset by EN) holds, as tests/phase.test checks.
- The trim search's code comes from one whole-loop run and C0's law with one constant, so the
  trimmed slow and fast corners run at 32.5-32.8 MHz rather than 32.0 MHz.
- After its first lock the loop's frequency still creeps, +0.03% over 1 us at tt and +0.05% at
  ss, 27 C; its source (bias or integrator) is not found. It sets the trim search's length and
  the trimmed runs' 3.1 us ("Run time and CI").
- The model runs 0.13-0.15% below the transistors at code 178 at tt and ff_hot (row model_agree,
  0.3%), and 0.41% below at code 0 at ff_hot, -40 C, where no row judges it; the source of the
  constant part is not found ("The model, the calibration logic and its flow").
- Drift under mismatch (stretch row drift_mismatch, 0.5%): 0.58% at ss_cold and 0.71% at ff_hot
  in the cal bench (signoff/pending: stretch_drift_mismatch).
- The jitter figure is a lower bound from .noise of the ring's bias path alone (26 ps at tt).
- CI's cost: a microsecond of the whole loop costs about twice as much with gen and kdist extracted
  as on the schematic (the extraction's unit devices), about the first cut's cost and not the 65%
  that was the goal; CI's wall time on a machine 2.7 times slower a thread, or with 2 cores, is not
  measured; by the figures here (2.7 times this machine's wall time) it would pass the 120 min
  limit ("Run time and CI").

## Drawn cells: sibtick_gen

The generator is drawn by `layout/sibtick_gen.tcl`, one Magic script (`make layout` writes
build/layout/sibtick_gen.gds): the kit's own devices placed by `magic::gencell` with the sky130
device procedures, every wire drawn in the script. Its configuration of kind analog,
`signoff/sibtick_gen.toml`, holds the locked start-up row on the extracted netlist at every corner,
with gen_start as the bench; the load, sibtick_kdist, stays schematic (its netlist comes in through
`[spice] include`). Picture: doc/img/sibtick_gen_layout.png (`make layout-png`).

### The schematic made ready to draw

Three dummy PNPs QD1-3 (every terminal on VSS) for the 3 x 3 common centroid of the design review,
DR16; two dummy resistor units RD1, RD2 (every terminal on VSS) for the ends of the resistor array;
the OTA input pairs split into halves with m = 2 (MN1, MN2: two 8/4 each; MN3, MN4: two 4/4 each);
the comments on the TC1 and TC2 trims brought in line with the K-fit. No other size changed.
Reruns, schematic, `signoff sim signoff/sibtick.toml BENCH --corner C` on 2026-12-22, before the
change (the previous commit's netlist) and after it:

| bench | figure | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|---|
| gen_loop | err_ptat_mv | 0.0269 / 0.0270 | 0.0329 / 0.0329 | 0.0445 / 0.0446 |
| gen_loop | err_ctat_mv | 0.086 / 0.114 | 0.064 / 0.085 | 0.141 / 0.180 |
| gen_loop | pm_ptat_deg / pm_ctat_deg | 87.2 / 87.2, 78.1 / 78.4 | 87.3 / 87.3, 71.1 / 71.6 | 87.2 / 87.2, 83.7 / 83.8 |
| gen_loop | ugf_ctat_khz | 400 / 395 | 659 / 650 | 183 / 181 |
| gen_start | i_min_ua | 2.2573 / 2.2573 | 1.6071 / 1.6071 | 1.8490 / 1.8488 |
| gen_start | idd_gen_ua | 9.615 / 9.615 | 8.245 / 8.245 | 11.386 / 11.385 |
| gen_start | t_start_us | 585.5 / 585.4 | 752.9 / 752.6 | 436.9 / 436.8 |
| gen_temp | ip_27_ua / it_27_ua | 2.2573 / 2.2573, 2.2697 / 2.2696 | 2.0152 / 2.0152, 2.0294 / 2.0293 | 2.6037 / 2.6037, 2.6138 / 2.6136 |

Every current moved by 0.011% or less, so the K-fit's input tables (tests/cases/kfit/) stand. The one
figure that moved is OTA_C's systematic input error, +0.02 to +0.04 mV (now 0.085-0.180 mV against
the 0.3 mV row): the 4/4 halves sit in another width bin of the kit's model than the 8/4 device.
On VBE (~0.7 V) that is under 0.006% of I_T.

### Floorplan and matching

- **Resistor array**: 43 res_high_po units 0.69/18.7 in one row at the kit's 1.17 um pitch, one
  orientation, one p-tap guard ring. Positions 0 and 42 are the dummies; R_BP (RBP1, RBP2) sits at
  11 and 31; the trim units at 18-24 (RT0_1, RT0_2, RT1_1, RT2_1, RT1_2, RT0_3, RT0_4); the 32 fixed
  R_BC units fill 1-10, 12-17, 25-30 and 32-41. R_BP, the fixed R_BC and the trim each centre on
  position 21. The R_BC chain joins neighbours on metal1 and jumps R_BP and the trim on metal2.
  The trim switches MW0-2 sit under the trim units.
- **PNP array**: 3 x 3 at the kit's 6.44 um pitch, Q1 in the middle, Q2a-e at (-1,0), (0,1),
  (1,1), (1,-1), (-1,-1), the dummies at (1,0), (0,-1), (-1,1) with their emitters on their
  bases. Each cell's base ring is strapped to the shared collector ring (VSS). Q1's emitter has two
  wires from its own contact area, separate up to their ends: the force wire to the drains of the
  cascodes MC1 and the sense wire to the OTA gates (MN2, MN4). E2 collects its five emitters on
  metal2 rows into a spine beside the array, which runs up to the lower channel and across to
  R_BP's end (RBP2).
- **PMOS mirror**: the 14 units (lvt 2/8) in one column in the order MP1 MP2 MP3 MP1 MP2 MP3 MP4
  MP5 MP3 MP2 MP1 MP3 MP2 MP1, so MP1, MP2 and MP3 each centre on the column's middle, MP4 and MP5
  sit in it; each unit's cascode (lvt 2/2) beside it in a second column in the same well. Sources
  are strapped to the guard ring on metal1; the cascode gates share a metal1 spine (VCAS).
- **OTA input pairs**: MN1 MN2 MN2 MN1 (8/4 halves) and MN3 MN4 MN4 MN3 (4/4 halves), each a
  column in its own p-tap ring, the pair's sources on a metal1 spine.
- **The rest**: the NMOS bias column (MT1, MNB, MNV, MNM, MT2, sources on VSS), the start-up sense
  column (MSU1B MSU1 MSU1 MSU1B), MSU5-7, MSU4, MCB, the OTA loads (ML1/ML2, ML3/ML4), the
  pull-up chain MSU2A-F, MSU3, MSU8, the two 7 x 7 um MIM capacitors.
- **Taps**: every device column has the kit's guard ring (n-tap to VDD in the PMOS wells, p-tap to
  VSS), and so has the resistor array; the PNP collector rings are p-taps. VSS is the one net that
  taps the substrate.
- **Wiring**: metal2 horizontal, metal3 vertical; two channels of metal2 tracks (below the device
  row: VSS, E2, E1 force, E1 sense, A, B, VBN, VBM, ta, tb; above it: VDD, VBP, VBT, VCAS, da, db,
  XN, YN). Ports are labelled on metal in the top cell: VDD, VSS, VBP, VBT, VCAS on their metal2
  tracks, TC2[2:0] on metal3 at the bottom edge.
- **Area**: 98.7 x 105.3 um, 10,393 um^2 (signoff's figure, bounding box). This first cut is
  spread out: the devices with their guard rings cover about a third of it, the channels and
  the spacing between columns the rest.

### Sign-off, extracted layout

Run: `signoff run signoff/sibtick_gen.toml` on 2026-12-22: SIGNOFF PASS. DRC: no violation in the
kit's KLayout deck nor in Magic's full rules (density and antenna rules not run, as signoff notes).
LVS: 95 devices and 8 ports match. Wiring capacitance 592.9 fF (capacitance only). The planted
fault (tests/faults/gen_q2_emitter_on_e1.patch: one Q2 unit's emitter strapped onto E1's sense
wire) is caught by LVS (Q1 counts 2 units in the layout, Q2 4).

gen_start, schematic (`signoff sim signoff/sibtick.toml gen_start`) against extracted layout (the
run above), both 2026-12-22; the locked row is i_min_ua >= 1.0 uA:

| corner | i_min_ua sch / ext | idd_gen_ua sch / ext | t_start_us sch / ext |
|---|---|---|---|
| tt | 2.2573 / 2.2561 | 9.615 / 9.616 | 585.4 / 585.3 |
| ss_cold | 1.6071 / 1.6063 | 8.245 / 8.246 | 752.6 / 752.5 |
| ff_hot | 1.8488 / 1.8485 | 11.385 / 11.386 | 436.8 / 436.8 |

The extracted I_P is 0.05% lower, most likely because its transistors carry no nrd/nrs (the
schematic's source and drain resistance, which the bench's copies of the units still have): a
scratch run of the schematic with nrd = nrs = 0 moved I_P the same way, to 2.2550 uA at tt.

The loop and temperature benches were also run once on the extracted netlist (scratch: a copy of
the configuration with gen_loop and gen_temp added, `signoff sim`, 2026-12-22): pm_ptat_deg 87.0 /
87.0 / 87.0 and pm_ctat_deg 75.7 / 67.7 / 82.5 at tt / ss_cold / ff_hot (schematic 78.4 / 71.6 /
83.8: the extracted netlist costs OTA_C up to 4 degrees; row 45, plan 55); err_ptat_mv
0.027 / 0.033 / 0.044, err_ctat_mv 0.115 / 0.085 / 0.180; I_P and I_T at -40, 27 and 125 C within
0.07% of the schematic's at every corner.

### Design failures met (cause, fix)

1. **LVS: 39 lvt PMOS in the layout against 21 in the schematic.** Cause: each unit was wired to
   its own cascode, 14 unit-cascode pairs, while the schematic puts a branch's four units on one
   drain node (p1, p2, p3, m = 4) that feeds its four cascodes. Fix: the drain nodes of a branch
   joined on metal3 spines over the cascode column.
2. **A floating source (MSU8) and gate (MSU3) in the first extraction.** Cause: contacts drawn
   about an off-grid centre had their two edges rounded to the 5 nm grid apart, which made an
   mcon 0.165 um tall; Magic writes no cut for it. Fix: every contact's centre is snapped to the
   grid first and its size laid about it.
3. **No start-up at ss, 125 C with R and C low (a crossing).** gen_start on the extracted cell
   (`make crossings`, 2026-12-22) at ss, 1.62 V, 125 C, R and C low: I_P 0.016 uA, I_T 0.001 uA
   after the 1 ms ramp, the schematic the same (0.0075 / 0.0008 uA; at 1.8 V too), while the
   slow corner at 125 C (R and C high) started (1.44 uA). Cause (scratch copy of the bench with the
   latch nodes saved): on a 1 ms ramp CSX couples only ~0.2 nA into XN, so leakage sets the latch;
   at 125 C the inverter's PMOS MSU3 (0.55/1) out-leaked its NMOS MSU4 (0.42/4), YN followed VDD,
   MSU2 stayed off and the sense pair's leakage (VBN, VBM at ~0.2 V from the units' own leakage)
   held XN low: the latch powered up released with the generator dead, and nothing re-armed it.
   The low-C corner made the margin vanish. Fix: MSU4 1/0.5 (as MSU5-7), an NMOS-skewed inverter
   whose leakage holds YN low at power-up, so MSU2 sets the latch on any ramp; once started,
   XN is at VSS and the inverter draws no current (idd_gen unchanged: 9.616 uA at tt). Runs
   (schematic, scratch copies of gen_start with ramps of 10 us, 100 us, 1 ms and 10 ms, at tt,
   ss_cold, ff_hot and the six crossings): all 36 start, I_P and I_T as before. Tried and not
   kept: MSU2's gates on VSS (an always-on pull-up): it started everywhere too but drew
   0.2-0.28 uA more. The case needs ss transistors with R and C low, which no corner of the
   sign-off configuration reaches (`at` sets temperature and supply only), so it stays in
   `make crossings` (gen_start at ss_rclow_hot), recorded with the crossings.

### Not done

- Nothing more than the mismatch runs of the whole configuration (gen_loop, 20 samples, and
  kdist_temp, 10, both with the extracted gen: bias blocks, "Mismatch") ran on the extracted
  netlist.

## Drawn cells: sibtick_kdist

The current distribution is drawn by `layout/sibtick_kdist.tcl`, one Magic script (`make layout`
writes build/layout/sibtick_kdist.gds): the kit's own devices placed by `magic::gencell` with the
sky130 device procedures, every wire drawn in the script, as in sibtick_gen. Its configuration of
kind analog, `signoff/sibtick_kdist.toml`, holds the locked row drift_bias (kdist_temp's drift of
(I_C/I_R)/R0, at most 0.8%) on the extracted netlist at every corner; the generator that feeds it
stays schematic (its netlist comes in through `[spice] include`). Picture:
doc/img/sibtick_kdist_layout.png (`make layout-png`).

### The schematic made ready to draw

Dummies added, every terminal on VDD: MUD (lvt 2/8, m = 20: the unit array's end rows, 2 x 7,
and its six spare positions), MKD (lvt 2/2, m = 27: the cascode array's end rows, 2 x 7, the seven
positions beside the stacks' inner units H1, Q1-Q3, T1-T3, which have no cascode, and the six
spares) and MTRD (lvt 0.65/20, m = 2: the ends of the trim column). No device was split: each
multiplied device is drawn as its units, which LVS merges again. No size or count changed:
I_R = 6 + 64 units, I_C = 9 + 58 units with the stacks of 2 and 4 units and the five trim
devices, IB_INT 4 and IB_V2I 4 units, each with its cascode. The cell now has 57 MOS instances
(422 devices with multiplicity, 49 of them dummies).

Reruns of the schematic, `signoff sim signoff/sibtick.toml BENCH --corner C`, 2026-12-22, before
the dummies (the previous commit's netlist) and after: every figure printed is the same to its
last digit, except ir_off_na at ss_cold (3.4097e-8 / 3.4098e-8). They agree with the table in
"Bias blocks" above:

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| kdist_temp | ir_27_ua / ic_27_ua | 40.019 / 39.974 | 35.779 / 35.686 | 46.091 / 46.106 |
| kdist_temp | ratio_27 | 0.9989 | 0.99741 | 1.0003 |
| kdist_temp | drift_pct | 0.0818 | 0.1231 | 0.1008 |
| kdist_rout | rout_ir_mohm / rout_ic_mohm | 134.1 / 137.1 | 82.2 / 88.4 | 74.5 / 71.7 |
| kdist_en | settle_ns | 8.93 | 8.82 | 8.78 |
| kdist_en | idd_standby_ua / idd_on_ua | 94.16 / 94.16 | 94.28 / 94.27 | 87.63 / 87.63 |

### Floorplan and matching

- **Unit and cascode array**: 7 columns x 25 rows; each position is a unit (lvt 2/8) with its
  cascode (lvt 2/2) beside it in the same row, so the cascode array is interleaved exactly as the
  unit array and has the same dummies at its ends. The order is data at the top of the script
  (`ROWS`, one line a row): RC and CC (I_R's and I_C's CTAT units) in a checkerboard, RP at six
  positions in columns 0, 3 and 6, CP at eight positions spread over the array plus the centre,
  BP and BT at four positions each in columns 1 and 5, the end rows dummies. The pattern is
  point-symmetric about the centre (row 12, column 3), so every kind's centroid, and with it each
  output's PTAT and CTAT share, sits on the array's middle. The stacks stand in the middle column
  about the centre: Q1-Q4 at rows -5, -2, +2, +5 from it, T1-T4 at -4, -1, +1, +4, H1 and H2 at
  -3 and +3; their inner nodes run as short metal3 segments in three slots of that column. The
  middle row holds the centre CP and the six spares.
- **Drain nodes**: each unit's drain joins its cascode's source on metal1, and the node (r1, c1,
  b1, b3) is joined on one spine a column, as the schematic has one node under each output's
  cascodes.
- **Trim column**: 33 rows of lvt 0.65/20 in one guard ring: bit 0 in the middle, bit 1 at
  +-8 rows, bit 2 at +-4 and +-12, bit 3 every fourth row, bit 4 every other row, so each bit
  centres on the column's middle; MTRD at the ends.
- **Bit slices and EN inverters**: for each bit, the inverter MIP over MIN (gates on one metal1
  line through both, drains on one metal2 line) with the bit switch MTS beside MIP; the EN
  inverters MI1/MI2 and MI3/MI4 below the slices.
- **Output switches**: one column of 18 nfet 2/0.15 (MRO x 5, MRD x 2, MCO x 5, MCD x 2, MBPN,
  MBPD, MBTN, MBTD) and above it the two lvt PMOS of the IB transmission gates.
- **Taps**: an n-tap guard ring (VDD) around every PMOS column, one n-well under the whole unit
  array and one under each pair of PMOS in the slices; a p-tap ring (VSS) around every NMOS. VSS
  is the one net that taps the substrate.
- **Wiring**: metal2 horizontal, metal3 vertical. Over a unit column the spines stand in fixed
  slots: the stacks' nodes or b1, b3 at the left, then r1, VBP, VBT, c1; VCAS over the cascode
  column; the cascode drains r2, c2, b2, b4, which EN swings by up to 0.7 V, at the right of the
  cascode column, so that no stub of theirs crosses a bias line (see failure 6). Top channel:
  VDD, VCAS, VBP, VBT, then the unit drains, then the cascode drains 1.4 um further up, then the
  trim nodes tr0-tr4; bottom channel: VSS, ENB, ENI. Ports labelled on metal in the top cell:
  VDD, VSS, VBP, VBT, VCAS on their metal2 tracks; EN, TC1[4:0], IR, IC, IB_INT, IB_V2I on metal3
  at the bottom edge.
- **Area**: 164.0 x 92.1 um, 15,104 um^2 (signoff's figure, bounding box). The unit array takes
  about 110 x 72 um of it; the trim column, the slices and the switch column leave room to their sides,
  as in sibtick_gen's first cut.

### Changing a unit count

A count changes in the middle row of `ROWS` alone (one line), which holds the centre CP and six
spare positions (D) in three mirrored pairs (columns 0 and 6, 1 and 5, 2 and 4): a pair of D
becomes two units of one kind, or a mirrored pair of units becomes D or another kind, and the
array stays point-symmetric. Then the schematic gets the same counts: the kind's m (MRP, MRC,
MCP, MCC, MBP, MBT), its cascode's m for an output unit (MRK, MCK, MBPK, MBTK), and the m of MUD
and MKD (each D in `ROWS` is one MUD and one MKD). For example N_RC 64 -> 66: middle row
`{D  RC D  CP D  RC D }`, MRC m = 66, MRK m = 72, MUD m = 18, MKD m = 25; this was run once in a
scratch copy, and LVS matched. An odd change puts its single unit in column 2 or 4 of the middle
row, which moves that kind's centroid by 15.6 um / N (0.24 um for N = 64). A change of a
fractional share (9.75 or 58.25 to another quarter) rewires the stacks in the middle column
(rows 7-17, H, Q, T) and their instances in the schematic alike: for 10.25, H1 becomes D and H2
a CP, MCH2 goes, MCH1's drain moves to c1 and MUD gains one.

### Sign-off, extracted layout

Run: `signoff run signoff/sibtick_kdist.toml` on 2026-12-22: SIGNOFF PASS. DRC: no violation in
the kit's KLayout deck nor in Magic's full rules (density and antenna rules not run, as signoff
notes). LVS: 57 devices and 15 ports match. Wiring capacitance 2578.5 fF (capacitance only), of
which 0.34 pF touches VBP and 0.47 pF VBT, against an estimated 4 and 12 pF of gates on them.

kdist_temp, schematic (the reruns above) against extracted layout (the sign-off run, and a
scratch configuration with kdist_rout and kdist_en added, `signoff sim`, 2026-12-22):

| bench | figure | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext |
|---|---|---|---|---|
| kdist_temp | drift_pct (row drift_bias, <= 0.8%) | 0.0818 / 0.0810 | 0.1231 / 0.1222 | 0.1008 / 0.1023 |
| kdist_temp | ratio_27 | 0.99890 / 0.99889 | 0.99741 / 0.99740 | 1.00035 / 1.00034 |
| kdist_temp | ir_27_ua / ic_27_ua | 40.019 / 39.974, 40.040 / 39.996 | 35.779 / 35.686, 35.798 / 35.705 | 46.091 / 46.106, 46.117 / 46.132 |
| kdist_rout | rout_ir_mohm / rout_ic_mohm | 134.1 / 137.1, 134.2 / 137.2 | 82.2 / 88.4, 82.3 / 88.5 | 74.5 / 71.7, 74.1 / 71.3 |
| kdist_en | settle_ns (row 300) | 8.9 / 34.3 | 8.8 / 44.0 | 8.8 / 28.1 |
| kdist_en | ratio_final (at 3 us) | 0.99890 / 0.99884 | 0.96968 / 0.96961 | 1.0616 / 1.0616 |
| kdist_en | idd_on_ua | 94.16 / 94.20 | 94.27 / 94.32 | 87.63 / 87.65 |

The extracted currents are 0.05% higher, as in sibtick_gen: the extracted transistors carry no
nrd/nrs. EN settles I_C/I_R to 0.05% in 28-44 ns in place of 9 ns: EN's rise steps the cascode
drains, which couple into VCAS (+22 mV at tt against +5.6 mV in the schematic, scratch runs
of the deck printing VCAS) through the cascodes' own drawing and the wiring beside them (VCAS-r2
34 fF, VCAS-c2 12 fF in the extraction; moving r2's spine from 1.6 to 2.4 um off VCAS's took
VCAS-r2 from 46 to 34 fF); the architecture's budget is 0.05% within 0.5 us.

Mismatch, kdist_temp at tt, 30 samples (scratch configuration with a stretch row of 30 samples on
the extracted netlist, and the same count on the schematic through sibtick.toml's mismatch row,
2026-12-22): drift_pct 0.060-0.149% extracted, 0.060-0.134% schematic (sigma 0.021 / 0.020);
ratio_27 sigma 0.35% / 0.28%; I_R sigma 0.33 / 0.36 uA. The draws differ between the two
netlists (every extracted unit draws on its own, an m-device once scaled by its m), so the two
agree within what 30 samples tell.

The generator's loops with the extracted distribution as their load (scratch: gen_loop in the
same scratch configuration): pm_ptat_deg 87.4 / 87.4 / 87.3 and pm_ctat_deg 78.2 / 71.9 / 83.3 at
tt / ss_cold / ff_hot (schematic load 87.2 / 87.3 / 87.2 and 78.4 / 71.6 / 83.8); the PTAT loop's
crossover falls 6% (55.0 against 58.8 kHz at tt) with the bias lines' wiring; err_ptat_mv and
err_ctat_mv unchanged.

### Design failures met (cause, fix)

1. **Switch gates floating in the first extraction** (LVS: 25 nfet against 15). Cause: the
   gate spines ENI and ENB go down to the bottom channel, but were drawn down from each net's
   lowest tap, as the spines that go up are, so every tap above it was left off. Fix: spines to
   the bottom channel start at their highest tap.
2. **Guard rings half a grid step off** (li.1, li.3 at the array's top ring). Cause: 25 rows of
   2.825 um are an odd number of 5 nm steps; the kit rounds its ring onto the grid, while the
   script's formula put the strips that join a pair's rings, and the ring taps, 2.5 nm away, which
   left 5 nm slivers of local interconnect. Fix: ring lines from the device's bounding box as
   placed (0.265 um inside it).
3. **N-well spacing** between the column pairs and between each slice's two PMOS (nwell.2a, wells
   0.6-1.1 um apart). Fix: one n-well over the whole array and one over each PMOS pair, drawn to
   the devices' boxes; drawn first to the ring lines, they left notches that failed the same rule.
4. **mcon spacing on the one-device rings**: the ring tap beside the source strap's contact.
   Fix: ring tap at the ring's corner.
5. **Metal1 spacing at the inverters**: the via1 pad (0.32 um) on the 0.23 um drain contact
   column came 0.12 um from the gate line. Fix: drain vias 0.05 um out of the column.
6. **EN kicked the bias lines in the extracted cell.** First extraction: VCAS +27 mV, VBP
   +2.3 mV, VBT +1.4 mV at EN's rise (schematic: +5.6 mV, 6 uV, 8 uV), I_C/I_R 0.07% low for
   microseconds, still 0.05% low at 3 us (settle_ns 38 at tt, measured against that value).
   Cause: the cascode drain stubs crossed the unit column to spines among the bias spines: the
   b2 spine (0 to 0.67 V at EN) ran next to VBP's (12 fF), and r2 and c2 coupled 15 and 14 fF
   into VBT.
   Fix: cascode drains on spines at the right of the cascode column, no moving node within
   1.6 um of VBP, VBT or VCAS, the top channel's tracks reordered (VBP-b2 0.1 fF, VBT-r2 0.9 fF):
   VBP +0.7 mV, the values at 3 us equal the static ones, settle_ns 34 / 44 / 28. What is left is
   VCAS's kick (above); a capacitor on VCAS would lower it, a circuit change not made here.

### Not done

- The extracted distribution is in every bench of the whole configuration, the whole loop
  included (2026-12-22); sibtick_gen's own configuration still loads kdist's schematic.
- The spread of the periphery: the cell could shrink by about a fifth with the trim column, the
  slices and the switches packed closer.
