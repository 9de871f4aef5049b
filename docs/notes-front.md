# Front end: sibtick_rc, sibtick_c0, sibtick_phase

Design notes of the front-end block group, first cut. All figures are from schematic netlists
(xschem with junction areas and estimated wire loads; the phase logic synthesized to
sky130_fd_sc_hd), run by `signoff sim signoff/sibtick.toml BENCH --corner C` at tt (tt, 1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap
low). Nothing here is extracted; no mismatch sample was run.

## The blocks and their sizes

**sibtick_rc** (12 MOS, 4 res_high_po, 1 MIM).
- R0: 2 x res_high_po 1.41/23.1 in series, 11.20 kOhm at 27 C (heads included). With I_R = 40 uA,
  V_R = 0.448 V. The value was chosen to centre the C0 bracket (below): 32 MHz at tt falls at code
  180. Two equal segments for a folded layout; w 1.41 keeps the TC-free heads near 4% of R0.
- Steering: MCH (IC to VC, gate PHI_CH) and MDU (IC to the dump node, gate PHI_CHB), both
  nfet_01v8_lvt 2/0.35. L 0.35 because the lvt device at L 0.15 has Vth 0.79 V at ss, -40 C with
  0.53 V on its source (0.30 V overdrive at 1.62 V); at L 0.35 it is 0.71 V (0.38 V). The drop at
  40 uA is 46 mV at tt, 64 mV at ss_cold. Make-before-break needs no skewed drivers: the switch to
  the lower node (VC at 0 when PHI_CH opens; the dump node, decayed to 0 during PHI_CH, when it
  closes) turns on first at the crossing of the two phases.
- Dump resistor RD: res_high_po 0.35/10.3, 11.2 kOhm like R0, narrowest width for the least
  capacitance on the dump node. IC then sits at V_R + drop both when dumping and at the end of
  PHI_CH (so the charge of IC's own capacitance returns within the frame) and stays below 0.6 V
  at ss, -40 C.
- Discharge: MDS nfet_01v8 10/0.15 (4 fingers), ~45 Ohm at tt. Its half-size dummy MDD (5/0.15,
  drain and source on VC, gate on the complement) takes back MDS's channel charge and overlap kick.
  MDS's gate comes from a local NAND of PHI_DSCH and a copy delayed by res_high_po 0.35/30 into a
  5.5 um MIM: MDS closes with PHI_DSCH and opens 1.9 ns after it falls (2.9 ns at ss_cold, 1.4 ns
  at ff_hot), after the ties of sibtick_c0 (see failure 3).

**sibtick_c0** (515 MIM, 53 MOS instances).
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

**sibtick_phase**, second cut (17 cells, 180 transistors; the first cut had 23 cells and 293): 3
flip-flops (b0, and u0 twice: PHI_CH and PHI_CHB), 3 latches, 11 gates. The state is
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
- PHI_CH and PHI_CHB: two dfrtp_1 on the same edge, D = m0 and !m0 settled half a period before.
  PHI_CHB carries its steering switch alone, PHI_CH also m1's D and the PHI_INT decode (~3 fF):
  at the close of the window PHI_CHB crosses mid-supply 14-17 ps before PHI_CH (tt, ff_hot;
  3 ps after it at ss_cold), the first cut's edges to within 5 ps (failure 13).
- EN low: every latch and flip-flop reset: state 0 (PHI_DSCH, PHI_XFER high), PHI_CH and PHI_CHB
  low (both steering switches open; I_C is off then), PHI_INT and CLK_OUT low.
- Drivers: one cell a port, strength 1 for the phases (each integrator phase drives two switch
  gates, 1-2 fF of gate charge measured, and its wire; the bench keeps 60 fF, into which PHI_INT
  rises in 0.96 ns and falls in 0.38 ns at tt, 10-90%, where the first cut's nor3b_2 took 1.56 and
  0.21 ns), inv_1 for PHI_DSCH (39 fF of gates measured, plus wire: 0.8 ns rise, 0.3 ns fall; the
  first cut's clkinv_1 0.5 and 0.55 ns), strength 2 for CLK_OUT (clkbuf_4 input, 20 fF, wire).
  PHI_DSCH and PHI_XFER come from a lightly loaded copy of PHI_XFERB, so the end of the discharge
  does not wait on the integrator's load.
- Kit cells are instantiated in the RTL for the clock gate gm, the decodes and the drivers
  (synthesis merged PHI_DSCH and PHI_XFER into one function, built the complements from two-stage
  and/or gates and would load PHI_CH or PHI_CHB as it found); the flip-flops, latches and their
  inverters are synthesized.
- No clock buffer on CK64: with loop-like 0.3 ns CK64 edges (the whole loop gives 0.27 ns at tt,
  0.29 ns at ss_cold, 10-90%) a clkbuf_1 moved the window by 1.3-3.6 ps at reltol 1e-4, and the
  latch order holds with 0.5 ns edges at every corner (phase_timing, _125s); it would cost four
  transistors and a gate delay on every phase.
- Simulation cost at tt, reltol 1e-4, 0.1 ns steps, one thread (the whole-loop setting), the two
  cuts run side by side on the shared machine: the phase logic alone (CK64 64 MHz from an
  inverter, output loads as capacitors) 19.0 s a microsecond of transient against 33.6 s (-43%,
  with 1.6% more Newton iterations); the whole loop (benches/loop_fixture.spice, first 1.1 us)
  48.1 s a microsecond against 59.1 s (-19%).

## Design failures met (cause, fix)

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

## sibtick_c0 figures (benches/c0.sp)

C is measured as charge over voltage from V0 to V_C = 0.45 V with the switches in place (the
reason: an off plate floats, so an operating point does not know its voltage), all 512 codes from
code 0 and the nine one-hot copies (the sum checked against copies at 511 and 178).

| corner | C(0) pF | C(511) pF | C(178) pF | step max % | step min % | off share at 178 % | code for 32 MHz |
|---|---|---|---|---|---|---|---|
| tt | 4.124 | 8.277 | 5.569 | 0.197 | 0.098 | 6.67 | 180 |
| ss_cold | 4.607 | 9.737 | 6.393 | 0.217 | 0.103 | 6.23 | 33 |
| ff_hot | 3.666 | 6.977 | 4.819 | 0.176 | 0.093 | 7.16 | 439 |

The LSB is 8.11 fF at tt (u - C_p: C_p = 1.14 fF a unit). The step is monotonic at every corner;
the 0.2% step holds at tt (the row), 0.217% at ss_cold where the unit grows more than the plates.

## Bracket by the kit's law

f = 2/(R0 C) with I_C/I_R = 1 and R0 taken back to 27 C (the bias TC cancels R0's TC):

| case | f | row | margin to row | margin after 0.8% drift allowance |
|---|---|---|---|---|
| code 0, ss_cold, -40 C | 34.30 MHz | >= 33.6 | 2.1% | 1.3% |
| code 0, ss_cold at 125 C | 34.25 MHz | >= 33.6 | 1.9% | 1.1% |
| code 511, ff_hot, 125 C | 29.85 MHz | <= 30.4 | 1.8% | 1.0% |
| code 511, ff_hot at -40 C | 29.74 MHz | <= 30.4 | 2.2% | 1.4% |

The step row (0.2% at tt) limits the range: C(0) is set to 0.197% of one LSB, and R0 then splits
the margin between the two ends.

## Plate memory (benches/rc_memory.sp)

Three front ends on one sibtick_phase at 64 MHz: R at code 178 throughout; T and N at 242 (bit 6
set) until mid-PHI_INT of frame 1, where bit 6 is cleared with V_C at 0.41 V (tt), then 178. N has
sibtick_c0's PHI_DSCH pin on VSS (no ties). Largest |V_C/V_C(R) - 1| at mid-PHI_INT of frames 2-4:

| corner | V_C at clearing | with ties | without ties |
|---|---|---|---|
| tt | 0.410 V | 0.12 ppm | 3757 ppm |
| ss_cold | 0.356 V | 0.02 ppm | 1809 ppm |
| ff_hot | 0.477 V | 0.20 ppm | 2600 ppm |

## sibtick_rc figures (benches/rc_window.sp)

The window that C0 sees is measured against a reference copy that takes I_C for exactly 4 T
(same VC capacitance and pedestal) and carried to the lock level V_C = V_R along its slope
(-0.83 ps/mV: mostly IC's capacitance, 20 fF assumed for the cascoded source's drain and wire).
Headroom figures are at the plan's V_R (0.45 V at 27 C, 0.53 V at -40 C, 0.36 V at 125 C) with
I_C = I_R = V_R/R0.

| corner | window at lock, with phase logic | rc alone | overdrive of MCH | IC top at lock | residue code 511, T 15.6 ns | residue code 0, T 8.33 ns | V_C after PHI_DSCH |
|---|---|---|---|---|---|---|---|
| tt | -34 ps | -50 ps | 732 mV | 0.497 V | < 0.01 ppm | 14 ppm | +202 uV |
| ss_cold | -34 ps | -39 ps | 377 mV | 0.599 V | < 0.01 ppm | 71 ppm | +164 uV |
| ff_hot | -41 ps | -61 ps | 1127 mV | 0.410 V | 0.07 ppm | 3.4 ppm | +234 uV |

The offset is negative and nearly the same at every corner (7 ps spread, 0.01% of 62.5 ns), and
does not change with T at a given V_C (-5.9 ps at 15.6 ns and -6.8 ps at 12.5 ns in a test with the
earlier 12.4 kOhm dump). The rows hold it within 50 ps, the residue below 100 ppm, the overdrive
above 350 mV and IC below 0.6 V. Margins are thin at ss_cold: IC tops at 0.599 V (the end of
PHI_CH: V_R 0.53 V plus a 69 mV drop), the overdrive is 377 mV. The code-0 residue test uses the
fastest frame of the range (T = 8.33 ns) at every corner, where ss_cold's code 0 locks near
T = 14.6 ns: it is conservative there.

## sibtick_phase figures (benches/phase_timing.sp, tests/phase.test)

Icarus: tests/phase_tb.sv checks all eight outputs in both halves of every CK64 period against
the frame table through three mid-frame resets (EN rising twice while CK64 is low, twice while it
is high, once after a 3 ns drop), then overwrites every storage element with random values eight
times and checks two frames after one frame of recovery (795 checks, exits non-zero on a miss;
the kit's functional models stand for the instantiated cells). Eight slips planted in the RTL
(polarities, the gate gm, the decode inputs, reset values) and one in the bench's resync were each
caught.

Second cut on transistors (phase_timing; the copy with 0.5 ns CK64 edges has lumped loads);
cross_v is the crossing of PHI_CH falling and PHI_CHB rising at the close, interpolated:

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

## Not done

- No mismatch samples, no crossings (ss with low passives, ff with high), no layout.
- The integrator's sampling capacitor is not on VC in these benches (its load belongs to C0 as the
  loop sees it, and its charge sharing to the integrator's design).
- Whole-loop figures (lock, bracket, drift, supply) wait for the other blocks.
- Phase logic: no whole-loop run to lock with the second cut (only its first 1.1 us, for the
  cost); no static timing of the latches (their order is argued from thresholds in the RTL and
  checked on transistors with 0.5 ns clock edges at the three corners); no layout, so PHI_CH and
  PHI_CHB carry estimated wire only, and the window moves by about 5 ps per fF on PHI_CHB.
