# Sibtick datasheet

32 MHz RC frequency-locked clock for the always-on domain of a SKY130 SoC. Every figure below is
from ngspice at transistor level, with the bias generator (sibtick_gen) and the current
distribution (sibtick_kdist) drawn and their extracted netlists (capacitance) in every bench,
the whole loop included; the other cells are schematics (xschem netlists with junction areas and
estimated wire loads; the phase logic synthesized to sky130_fd_sc_hd). Source: `signoff run
signoff/sibtick.toml` in the CI run of 2026-12-22 on a clean clone (111.5 min of wall time on the design machine, which also ran crossing runs for its first hour), unless a line says otherwise. The
calibration logic (SAR) is not built: CODE, TC1 and TC2 are pins here. Open items stand in
`signoff/pending`.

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
| CODE[8:0] | in | C0 trim: C = C(0) + code x LSB; taken in at the next discharge phase. Typical corner: 32.006 MHz at code 178 |
| TC1[4:0] | in | first-order TC trim of I_C/I_R: 0.137 unit of PTAT current into I_C a step, 10.5 ppm/K (the K-fit's model), typical optimum 16 |
| TC2[2:0] | in | second-order TC trim (R_BC), 1/4-unit steps, typical optimum 4 |
| CLK_OUT | out | 32 MHz, 50% duty (divide-by-two) |

## Operating conditions

VDD 1.62 to 1.98 V, -40 to 125 C. Corners simulated: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Output frequency, typical code 178 | locked, 4 us after EN | 32.006 | 24.619 | 43.254 | MHz |
| Output frequency, code 0 | -40 / 125 C | - | 34.20 / 34.10 | 56.92 / 56.89 | MHz |
| Output frequency, code 511 | -40 / 125 C | - | 16.16 / 16.21 | 29.67 / 29.88 | MHz |
| Code for 32 MHz (the drift and supply benches' code) | 27 C, found by one whole-loop run and C0's law | 178 (32.006 MHz) | 20 (32.75 MHz) | 417 (32.59 MHz) | - |
| C0 step, largest | all 511 steps (c0 bench) | 0.196 | 0.217 | 0.177 | % |
| C0 step under mismatch, largest | all 511 steps, 20 samples, tt | 0.199 | - | - | % |
| Frequency drift | -40 to 125 C, at the code above, TC codes 16 / 4 | 0.086 | 0.174 | 0.419 | % |
| Supply sensitivity | 1.62 and 1.98 V against 1.80 V, 27 C | 0.034 | 0.067 | 0.008 | % |
| Settling | EN to within 0.2% of final | 0.67 | 0.94 | 0.59 | us |
| Lock error | largest \|V_C - V_R\| at mid-INT, last 32 cycles | 0.35 | 0.44 | 1.32 | mV |
| Code-step overshoot | 178 -> 210 / 448 -> 480 | 0.11 / 0.36 | 0.08 / 6.65 | 0.18 / 0.23 | % |
| Supply current, locked | average of the last 1 us | 189 | 162 | 227 | uA |
| Power, locked | | 340 | 263 | 449 | uW |
| Supply current, EN low | bias generator and current distribution (kdist_en) | 94.2 | 94.3 | 87.6 | uA |
| CLK_OUT duty cycle | CK64 64 MHz, phase_timing | 49.94 | 49.82 | 49.88 | % |
| Bias start-up | least branch current after a 1 ms supply ramp | 2.26 | 1.61 | 1.85 | uA |

Supply current is power over the corner's supply (1.8, 1.62, 1.98 V). The standby figure is from
a block bench of the bias cells; the integrator's preset draws about 5 uA more while EN is low.
The code for 32 MHz is the one the drift and supply benches find and hold: one whole-loop run at
the typical code, then C0's law with one constant from tt, so at the slow and fast corners it
lands within 2.3% of 32 MHz, not on it (the calibration logic, not built, would trim to the
reference). Mismatch (20 and 10 fixed-seed samples at tt): the generator's OTA offsets 1.19 and
1.59 mV sigma, I_C/I_R 0.25% sigma at 27 C (design notes, bias blocks, "Mismatch").

Beyond the three corners, `make crossings` ran every block and the bracket at the crossings of
process, passives and supply (design notes, "Crossings"): at slow transistors with low R and C,
-40 C, 1.62 V, the IC node sits at 0.627 V, above the 0.6 V its cascode needs (open).

## Curves

Frame frequency from EN at the typical code (loop bench; each point is one frame of 4 output
cycles; the ss_cold and ff_hot parts run at their own, untrimmed frequency):

![settling](img/settling.png)

Frequency against temperature at each corner's 32 MHz code (drift bench; the 27 C value is near,
not at, 32 MHz, as above):

![drift](img/drift.png)

Both made by `make plots` (scripts/plots.tcl) from the raw files of the `signoff run` of
2026-12-22 in the design notes ("Run time and CI"; gen and kdist extracted, drift runs of 4.1 us,
whose figures lie within 0.006% of CI's 3.1 us runs).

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
drift of (I_C/I_R)/R0 over -40..125 C 0.073 / 0.116 / 0.122% at tt / ss_cold / ff_hot, row
<= 0.8%).

![sibtick_kdist layout](img/sibtick_kdist_layout.png)

Made by `make layout-png` (scripts/layout_png.tcl) from the GDS of `make layout`.

## Not characterised yet

Jitter (no .noise run yet); calibration (the SAR is not built: accuracy after trim comes from the
model, which is not built either); the other cells drawn (sibtick_rc, sibtick_c0, the integrator,
V-to-I, VCO and phase logic are simulated from their schematics).
