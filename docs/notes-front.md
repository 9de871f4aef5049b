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

**sibtick_phase** (23 cells, 293 transistors): 7 flip-flops (3 state, 2 matched for PHI_CH and
PHI_CHB, 2 on the falling edge), 16 gates. The state is s = 2*G(u) + b0: b0 is the binary LSB and
CLK_OUT; u is a 2-bit Gray count that steps when b0 falls, so u changes one bit at a time and the
phases decoded from it (PHI_DSCH = (u == 00) and not f1, PHI_INT = (u == 10) and not f7) cannot
glitch. All 8 codes lie on the cycle (any state reaches a legal one within a frame). PHI_CH and
PHI_CHB come from two dfrtp_1 on the same edge with no other load; the window opens on the rising
PHI_CH and closes on the rising PHI_CHB. While EN is low: state 0 (PHI_DSCH, PHI_XFER high),
PHI_CH and PHI_CHB low (both steering switches open; I_C is off then). Drivers: strength 2 for
the integrator's phases and CLK_OUT (60 fF, clkbuf_4 + 20 fF), 1 for PHI_DSCH (~40 fF) and
PHI_CH/PHI_CHB (~12 fF). Simulation cost: 11 s a microsecond of transient on one thread at tt.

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
the frame table through a mid-frame reset (397 checks, exits non-zero on a miss; three planted
RTL slips were each caught). On transistors, with the loop's loads:

| corner | CK64 | PHI_CH width | CH width error | PHI_CHB low width error | PHI_DSCH | PHI_INT | gap DSCH-CH | gap INT-DSCH | CLK_OUT duty | glitches |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 64 MHz | 3.9993 T | -11 ps | -4 ps | 1.489 T | 1.455 T | 0.462 T | 0.541 T | 49.95% | 0 |
| tt | 125 MHz | 3.9989 T | -9 ps | -3 ps | 1.479 T | 1.411 T | 0.426 T | 0.580 T | 49.90% | 0 |
| ss_cold | 64 MHz | 3.9988 T | -19 ps | -1 ps | 1.485 T | 1.405 T | 0.425 T | 0.578 T | 49.90% | 0 |
| ss_cold | 125 MHz | 3.9980 T | -16 ps | -1 ps | 1.472 T | 1.315 T | 0.354 T | 0.653 T | 49.81% | 0 |
| ff_hot | 64 MHz | 3.9985 T | -24 ps | +6 ps | 1.499 T | 1.470 T | 0.465 T | 0.530 T | 49.90% | 0 |
| ff_hot | 125 MHz | 3.9973 T | -22 ps | +8 ps | 1.498 T | 1.442 T | 0.432 T | 0.559 T | 49.81% | 0 |

## Not done

- No mismatch samples, no crossings (ss with low passives, ff with high), no layout.
- The integrator's sampling capacitor is not on VC in these benches (its load belongs to C0 as the
  loop sees it, and its charge sharing to the integrator's design).
- Whole-loop figures (lock, bracket, drift, supply) wait for the other blocks.
