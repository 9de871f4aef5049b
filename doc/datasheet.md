# Sibtick datasheet

32 MHz RC frequency-locked clock for the always-on domain of a SKY130 SoC. First cut: every figure
below is from the schematic (xschem netlists with junction areas and estimated wire loads, the
phase logic synthesized to sky130_fd_sc_hd), simulated in ngspice by `signoff run
signoff/sibtick.toml` on 2026-12-22 (the run that CI makes), unless a line says otherwise. Only
the bias generator is drawn so far; its extracted netlist is signed off on its own (see Layout),
while the whole-loop figures still use its schematic. The calibration logic (SAR) is not built:
CODE, TC1 and TC2 are pins here. Open items stand in `signoff/pending`.

## Function

f_OUT = 2 (I_C/I_R) / (R0 C0). A sampled front end charges C0 with I_C for exactly four periods
of a 64 MHz ring (CK64) and compares the result with I_R R0; a charge-transfer integrator moves
the difference into the ring's control voltage once a frame (8 CK64 periods = 4 output cycles).
I_R and I_C are mixed from a PTAT and a CTAT current of a bipolar generator so that their ratio
cancels the first- and second-order TC of R0 C0 (res_high_po and MIM). CLK_OUT is CK64 divided
by two.

## Pins (sibtick_core)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| EN | in | high: the loop runs; low: the analog path is held and the phase logic reset (CLK_OUT low). The bias generator runs from supply-up |
| CODE[8:0] | in | C0 trim: C = C(0) + code x LSB; taken in at the next discharge phase. Typical corner: 32 MHz near code 177 |
| TC1[4:0] | in | first-order TC trim of I_C/I_R, 10.5 ppm/K a step, typical optimum 16 (the whole-loop figures below were taken at 15, before the refit) |
| TC2[2:0] | in | second-order TC trim (R_BC), 1/4-unit steps, typical optimum 4 |
| CLK_OUT | out | 32 MHz, 50% duty (divide-by-two) |

## Operating conditions

VDD 1.62 to 1.98 V, -40 to 125 C. Corners simulated: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Output frequency, typical code 177 | locked, 4 us after EN | 31.985 | 24.612 | 43.195 | MHz |
| Output frequency, code 0 | -40 / 125 C | - | 34.09 / 33.98 | 56.79 / 56.72 | MHz |
| Output frequency, code 511 | -40 / 125 C | - | 16.14 / 16.18 | 29.66 / 29.88 | MHz |
| Code for 32 MHz (from C0's law) | 27 C | 177 | 19 | 415 | - |
| C0 step, largest | all 511 steps (c0 bench with the core's VC wire) | 0.196 | 0.217 | 0.177 | % |
| C0 step under mismatch, largest | all 511 steps, 20 samples, tt | 0.199 | - | - | % |
| Frequency drift | -40 to 125 C, at the 32 MHz code, TC codes 15 / 4 | 0.069 | 0.207 | 0.394 | % |
| Supply sensitivity | 1.62 and 1.98 V against 1.80 V, 27 C | 0.043 | 0.078 | 0.011 | % |
| Settling | EN to within 0.2% of final | 0.69 | 0.92 | 0.59 | us |
| Code-step overshoot | 177 -> 209 / 448 -> 480 | 0.01 / 0.02 | 8.7 at 448 -> 480 (no lock proof) | 0.06 / 0.03 | % |
| Supply current, locked | average of the last 1 us | 188 | 162 | 225 | uA |
| Power, locked | | 338 | 262 | 446 | uW |
| Supply current, EN low | bias generator and current distribution (kdist_en) | 94.2 | 94.3 | 87.6 | uA |
| CLK_OUT duty cycle | CK64 64 MHz, phase_timing | 50.02 | 50.02 | 49.96 | % |
| Bias start-up | least branch current after a 1 ms supply ramp | 2.26 | 1.61 | 1.85 | uA |

Supply current is power over the corner's supply (1.8, 1.62, 1.98 V). The standby figure is from
a block bench of the bias cells; the integrator's preset draws about 5 uA more while EN is low.
The code-step line at ss_cold is read from the frames of a run whose lock proof fails for lack of
frames after the step (design notes, whole loop, failure 6).

## Curves

Frame frequency from EN at the typical code (loop bench, the CI run above; each point is one
frame of 4 output cycles; the ss_cold and ff_hot parts run at their own, untrimmed frequency):

![settling](img/settling.png)

Frequency against temperature at each corner's 32 MHz code (drift bench, same run; the code is
found at 27 C from the c0 bench's law, so the 27 C value is near, not at, 32 MHz):

![drift](img/drift.png)

Both made by `make plots` (scripts/plots.tcl) from the raw files of that run.

## Layout

sibtick_gen, the bias generator, drawn by layout/sibtick_gen.tcl, 98.7 x 105.3 um: the resistor
array (R_BC and R_BP interleaved, dummies at the ends) at the bottom left, the 3 x 3
common-centroid PNP array at the bottom right, then the PMOS unit and cascode columns, the OTA input
pairs and the bias columns, and on top the loads and the start-up circuit. DRC clean and an LVS
match; its extracted netlist holds the start-up row at every corner (`signoff run
signoff/sibtick_gen.toml`, 2026-12-22: least branch current 2.256 / 1.606 / 1.849 uA at tt /
ss_cold / ff_hot, row >= 1.0 uA).

![sibtick_gen layout](img/sibtick_gen_layout.png)

sibtick_kdist, the current distribution, drawn by layout/sibtick_kdist.tcl, 164.0 x 92.1 um: at
the left one array of 7 x 25 units (lvt 2/8), each with its cascode beside it, I_R's and I_C's
PTAT and CTAT units and the IB units interleaved about the array's centre (common centroid,
dummies at the ends); then the TC1 trim column (bits mirrored about its middle), the bit slices
with the EN inverters, and the output switches. DRC clean and an LVS match; its extracted netlist
holds the bias drift row at every corner (`signoff run signoff/sibtick_kdist.toml`, 2026-12-22:
drift of (I_C/I_R)/R0 over -40..125 C 0.081 / 0.122 / 0.102% at tt / ss_cold / ff_hot, row
<= 0.8%).

![sibtick_kdist layout](img/sibtick_kdist_layout.png)

Made by `make layout-png` (scripts/layout_png.tcl) from the GDS of `make layout`.

## Not characterised yet

Jitter (no .noise run yet), mismatch beyond one 10-sample run of the bias blocks, the crossings
(slow and cold with fast passives and the reverse), calibration (the SAR is not built: accuracy
after trim comes from the model, which is not built either), and the whole loop on extracted
layout.
