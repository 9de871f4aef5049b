# Design notes: bias blocks (sibtick_gen, sibtick_kdist) and the K-fit

Schematic figures, from `signoff sim signoff/sibtick.toml BENCH --corner C` on the xschem netlists
(no layout yet). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high), ff_hot (ff,
1.98 V, 125 C, R and C low). One mismatch run: kdist_temp, 10 samples at tt.

## What the blocks are

**sibtick_gen.** Q1 (x1) and Q2 (x5, five instances) pnp_05v5_W3p40L3p40. A unit is an lvt PMOS
2/8 at ~0.56 uA (I_P/4); every branch is 4 (or 1) units with a cascode of lvt 2/2 a unit at VCAS,
exactly as kdist builds its outputs, so generator and kdist units sit at the same drain voltage.
Start-up: a latch (XN, YN) that powers up set: while XN is high, MSU5-7 pull VBP, VBT and VCAS
down; two NMOS in series on the bias diodes VBN and VBM (real current in both branches) pull XN
below the lvt pull-up MSU2, YN rises and turns MSU2 off: no static current once started.
OTA_P (NMOS-lvt 16/4 pair, lvt mirror load 2/16, tail I_P/4) forces V(A) = V(E1): dVBE on
R_BP = 2 units of res_high_po 0.69/18.7 (~18.7 kOhm), I_P = 2.26 uA at 27 C tt. OTA_C (pair 8/4,
load 1/8, tail I_T/4) forces V(B) = V(E1): VBE on R_BC = 32 units + the TC2 trim, I_T = 2.29 uA at
code 4. The OTA loads run at the units' current density, so VBP and VBT sit where the units need
them and the OTAs have no systematic offset. VCAS: lvt diode 0.6/20 fed by I_T/4.

**sibtick_kdist.** Outputs built from the generator's unit, cascoded (lvt 2/2 a unit):
I_R = 6 I_P/4 + 64 I_T/4 (40.0 uA), I_C = 9.75 I_P/4 + 58.25 I_T/4 + TC1 trim (40.0 uA at code 15;
the fractions are stacks of 2 and 4 units), IB_INT = 4 I_P/4 (2.25 uA), IB_V2I = 4 I_T/4 (2.29 uA).
TC1 trim: 5 PTAT bits of 1, 2, 4, 8, 16 x lvt 0.65/20 (0.137 unit each), switched into I_C by
standard-Vt PMOS. EN steers each cascode drain between its output (NMOS switch, or a transmission
gate for the IB outputs, which sit at 0.4-1.2 V) and VSS.

Transistor count: sibtick_gen 41 MOS instances (61 devices with multiplicity), 6 PNP, 41
res_high_po, 2 MIM; sibtick_kdist 54 MOS instances (373 devices with multiplicity).

## Figures

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gen_loop | pm_ptat_deg | 87.2 | 87.3 | 87.2 |
| gen_loop | pm_ctat_deg | 78.1 | 71.1 | 83.7 |
| gen_loop | ugf_ptat_khz / ugf_ctat_khz | 59 / 400 | 58 / 659 | 60 / 183 |
| gen_loop | err_ptat_mv / err_ctat_mv | 0.027 / 0.086 | 0.033 / 0.064 | 0.045 / 0.141 |
| gen_start | i_min_ua (I_P, I_T 100 us after a 1 ms ramp) | 2.26 | 1.61 | 1.85 |
| gen_start | idd_gen_ua (generator, started) | 9.62 | 8.25 | 11.39 |
| kdist_temp | ir_27_ua / ic_27_ua | 40.02 / 39.98 | 35.78 / 35.69 | 46.09 / 46.11 |
| kdist_temp | ratio_27 (I_C/I_R, typical codes) | 0.9989 | 0.9974 | 1.0003 |
| kdist_temp | drift_pct ((I_C/I_R)/R0, -40..125 C, C0 flat) | 0.082 | 0.123 | 0.100 |
| kdist_temp | vr_m40_v / vr_27_v / vr_125_v | 0.497 / 0.440 / 0.349 | 0.502 / 0.444 / 0.353 | 0.492 / 0.435 / 0.345 |
| kdist_en | settle_ns (I_C/I_R to 0.05% after EN) | 8.9 | 8.8 | 8.8 |
| kdist_en | idd_standby_ua / idd_on_ua (gen + kdist) | 94.2 / 94.2 | 94.3 / 94.3 | 87.6 / 87.6 |
| kdist_rout | rout_ir_mohm / rout_ic_mohm (0..0.6 V) | 134 / 137 | 82 / 88 | 75 / 72 |

Mismatch, kdist_temp at tt, 10 samples: drift_pct 0.065..0.137% (TC codes fixed), ratio_27 sigma
0.27%, I_R sigma 0.35 uA. Supply, kdist_temp at tt: ratio_27 0.99889 at 1.62 V and at 1.98 V.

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

## K-fit (scripts/kfit.tcl)

Run: `tclsh scripts/kfit.tcl tt=tests/cases/kfit/gen_temp_tt.txt ss_cold=tests/cases/kfit/gen_temp_ss_cold.txt ff_hot=tests/cases/kfit/gen_temp_ff_hot.txt`,
on the gen_temp runs at tt, ss_cold and ff_hot (the tables in tests/cases/kfit/). C0 flat: the
front end's C0(T) table was not there yet, so C0's off-state junction share is not in the fit.

| output | value |
|---|---|
| PTAT share of I_R, of I_C at 27 C (a, b) | 0.0871, 0.1697 |
| K_RP, K_RC, K_CP, K_CC (in I_P, I_T) | 1.543, 15.949, 3.007, 14.505 |
| units: N_RP, N_RC, N_CP, N_CC | 6, 64, 9.75, 58.25 |
| typical TC1 code, TC2 code | 15, 4 |
| drift of the exact fit / of the realised mirrors (model) | 0.083% / 0.068% |
| I_C/I_R at 27 C (model) | 0.9996 |
| TC1 step, range from the typical code | 10.2 ppm/K, -158 / +158 ppm/K |
| ss_cold, ff_hot best codes with these mirrors | (15, 3), (14, 0) |
| drift at the typical codes: ss_cold, ff_hot (model) | 0.079%, 0.066% |

The transistor bench (kdist_temp) gives 0.082% at tt, against the model's 0.068%: the stacks and
the trim device are not exact fractions of a unit.

**TC2 trim.** R_BC = 32 + (7 - code)/4 units: a step of 1/4 unit (0.76% of I_T), range 5.0% of
I_T. The corners' optimal PTAT share of I_R spans a = 0.0858..0.0882, which needs an I_T range of
3.0%; the trim covers it with 1.7x, since C0's junction share (its own TC) is not in the fit yet. With the kit's models the TC2 trim moves the drift by less than 0.01% over its range
(TC2 of I_C/I_R changes by ~0.004 ppm/K^2 a code), so its typical optimum is flat: the script
takes codes within 0.002 %-points of the least drift as equal and keeps the one nearest the middle;
the corners' best TC2 codes (3 at ss_cold, 0 at ff_hot) move their drift by 0.02% or less.

## Design failures met (cause, fix)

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

## Open items

- Standby current with EN low is the full 94 uA at tt (steering keeps the bias lines still).
- Mismatch: one 10-sample run (above). OTA_P offset is estimated at ~1.1 mV sigma (16/4 pair,
  2/16 loads), 2.6% of I_P; chopping is later work.
- C0(T) from the front end's c0 bench is not in the fit; R0 is taken as one res_high_po 1.41/46.5.
- Generator 11.4 uA at ff_hot (budget 12 uA), 9.6 uA at tt.
