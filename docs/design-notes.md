# Sibtick design notes

Design failures met, with cause and fix; the K-fit's numbers; the loop gain per corner and code;
run time and CI. Every figure is from the schematic netlists (xschem with junction areas and
estimated wire loads; the phase logic synthesized to sky130_fd_sc_hd), simulated in ngspice by
`signoff sim signoff/sibtick.toml BENCH --corner C`, unless it says otherwise. Nothing is
extracted yet; the real-number model is not built.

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
   the frame frequency at lock wandered from frame to frame. Scratch runs of 2.1 us at tt, the
   spread of 8 frames at lock: reltol 1e-3: up to 1%; reltol 2e-4: 0.27%; reltol 1e-4 with
   tran 1n: 0.04%; with tran 0.5n: 0.05%; with tran 0.1n: 0.006%; reltol 5e-5 with tran 0.5n:
   0.03%. The spread follows the solver's tolerance, not the circuit: reltol x V_C (0.45 mV at
   1e-3) is the same order as the V_C error that one frame's 0.1% makes. Fix: `.option
   reltol=1e-4` and `tran 0.1n` in benches/loop_fixture.spice and the whole-loop decks; a 4.1 us
   run at tt then spreads 0.025% over the last 8 frames. Cost: see "Run time and CI".
3. **A code step written in mid-frame overshot 24%.** Step bench at tt, 177 -> 209 at 2.1 us:
   the step landed inside PHI_CH, so C0 grew while I_C was charging it (new units' plates jumping
   from floating to VSS); that frame's V_C read -29.6 mV where the step alone gives about -20 mV,
   and the loop answered it fully: 24.4% beyond the final frequency (limit 20%). The same step
   landing inside PHI_DSCH (scratch run, step at 2.046 us): 0.11%, and g = 0.7 from the frames
   that follow. Fix: sibtick_c0 takes its code in only during PHI_DSCH, through one minimum
   transmission gate a bit into the node that drives the bit's switch gates (refreshed every
   frame, transparent while EN is low). Cost: 20 transistors.
4. **Lock-point offset at the fast, cold end.** Bracket bench at ff_hot, -40 C, code 0
   (56.7 MHz, CK64 113 MHz): |V_C - V_R| at mid-INT 2.16 mV, so the lock proof failed and the
   bracket rows had no value there. Over INT, V_C - V_R went -3.3, -2.0, -1.7 mV (start, middle,
   end): an offset of about -1.7 mV from the integrator's switch charge, and a tail with the time
   constant of R0 and C_S. Fix: see the integrator's second cut below.

### Whole-loop figures

WHOLE_LOOP_TABLE

### Run time and CI

RUNTIME_SECTION

BLOCK_SECTIONS
