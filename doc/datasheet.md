# Sibtick datasheet

32 MHz RC frequency-locked clock for the always-on domain of a SKY130 SoC, with its power-up
calibration against the chip's 1 MHz reference. Transistor figures are from ngspice at transistor
level, with the bias generator (sibtick_gen) and the current distribution (sibtick_kdist) drawn
and their extracted netlists (capacitance) in every bench, the whole loop included; the other
analog cells are schematics (xschem netlists with junction areas and estimated wire loads; the
phase logic synthesized to sky130_fd_sc_hd). Calibration figures are from a real-number model of
the loop whose parameters come from block runs at the same corner and mismatch sample, with the
calibration logic (SAR) in Icarus. Each figure below names its source (schematic, extracted core
or model) and its run. Open items stand in `signoff/pending`.

## Function

f_OUT = 2 (I_C/I_R) / (R0 C0). A sampled front end charges C0 with I_C for exactly four periods
of a 64 MHz ring (CK64) and compares the result with I_R R0; a charge-transfer integrator moves
the difference into the ring's control voltage once a frame (8 CK64 periods = 4 output cycles).
I_R and I_C are mixed from a PTAT and a CTAT current of a bipolar generator so that their ratio
cancels the first- and second-order TC of R0 C0 (res_high_po and MIM). CLK_OUT is CK64 divided
by two.

A successive-approximation FSM (sibtick_cal, synthesizable SystemVerilog on sky130_fd_sc_hd)
sets CODE at power-up: MSB first over 9 bits, it counts CLK_OUT over 64 REF_CLK periods a trial
(2048 at 32 MHz), keeps a bit when the count is above 2048, and after bit 0 counts the neighbouring
code and keeps the one nearer 2048. It then holds CODE until the next power-on reset.

## Pins

sibtick_core (the analog clock):

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| EN | in | high: the loop runs; low: the analog path is held and the phase logic reset (CLK_OUT low). The bias generator runs from supply-up. Settling is specified from EN's rise with the supply up and the bias settled (the loop bench starts from the DC operating point). With EN raised at the end of a fast supply ramp (1 us) the loop settles far later, because the bias is still settling; that case is not characterised |
| CODE[8:0] | in | C0 trim: C = C(0) + code x LSB; taken in at the next discharge phase. From sibtick_cal. Typical corner: 32.006 MHz at code 178 |
| TC1[4:0] | in | first-order TC trim of I_C/I_R: 0.137 unit of PTAT current into I_C a step, 10.5 ppm/K (the K-fit's model), typical optimum 16 |
| TC2[2:0] | in | second-order TC trim (R_BC), 1/4-unit steps, typical optimum 4 |
| CLK_OUT | out | 32 MHz, 50% duty (divide-by-two); also sibtick_cal's clock. Single cycles are not equal: within each frame of four cycles the period follows a fixed pattern, since the ring runs slower while I_C charges C0, from -1.7% to +2.2% of the average (characteristics). Time logic clocked by CLK_OUT on the shortest cycle |

sibtick_cal (the calibration logic):

| Pin | Direction | Function and timing |
|---|---|---|
| RST_N | in | the chip's power-on reset, active low, asynchronous: CODE = 178 and DONE = 0 at once, held while low (no clock needed). Release it with the supply up |
| REF_CLK | in | 1 MHz reference, asynchronous to CLK_OUT; taken in through a two-flip-flop synchronizer and a runt filter (pulses shorter than a CLK_OUT period are ignored). It may start late: the search starts when it arrives. With no REF_CLK edge for 256 CLK_OUT cycles (8 us at 32 MHz) before DONE, CODE returns to 178 and the search restarts from the MSB when REF_CLK returns. Ignored after DONE |
| CLK_OUT | in | from sibtick_core: the FSM's only clock; at most 56.9 MHz (code 0, fast corner); the flow times it at 17.0 ns, 3.2% below that average period (the shortest single cycle, measured at code 178 only, lies at most 1.7% below the average) |
| EN | in | the same EN as sibtick_core. Falling before DONE aborts the search; it restarts from the MSB once EN is back and the loop has run 8 us. Ignored after DONE |
| CODE[8:0] | out | to sibtick_core. 178 from reset; trial codes during the search; the result from DONE until the next RST_N |
| DONE | out | high once the result holds; 665.5 us after EN (and REF_CLK) at every corner and sample of the cal bench: 8 + 64 us for the first trial, 2 + 64 us for each of the other eight and for the neighbour's count, 666 REF_CLK periods |

## Operating conditions

VDD 1.62 to 1.98 V, -40 to 125 C. Corners simulated: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

## Rows of the specification

Limits are the specification's (locked). Sources: "extracted" is the whole loop or a block with
gen and kdist extracted (the other cells schematic); "model" is the real-number model with its
parameters from block runs (extracted gen and kdist) and the SAR in Icarus; "logic" is Icarus and
the OpenROAD flow. Run: CI is the CI run of 2026-12-22 on a clean clone of commit 8fcf969 (the
calibration logic, the model and their benches; `signoff run signoff/sibtick.toml`, cal with 20
mismatch samples at each corner). Its transistor figures repeat those of the day's earlier CI run
of the same analog circuits. Worst over the corners the row names; each corner's figure is in the
characteristics below and in the design notes.

| Row | Limit | Figure | Corners | Source | Run |
|---|---|---|---|---|---|
| settle | <= 2.5 us | 0.943 us (ss_cold), from EN with the supply up and the bias settled (EN pin) | tt, ss_cold, ff_hot | extracted | CI, loop |
| bracket_code0 | >= 33.6 MHz | 34.103 MHz (ss_cold, 125 C) | ss_cold, ff_hot at -40 and 125 C | extracted | CI, bracket |
| bracket_full | <= 30.4 MHz | 29.883 MHz (ff_hot, 125 C) | ss_cold, ff_hot at -40 and 125 C | extracted | CI, bracket |
| drift | <= 0.8% | 0.419% (ff_hot) | tt, ss_cold, ff_hot | extracted | CI, drift |
| supply | <= 0.25% | 0.067% (ss_cold) | tt, ss_cold, ff_hot at 27 C | extracted | CI, supply |
| cal_error | <= 0.3% | 0.119% (ss_cold) | tt, ss_cold, ff_hot, 20 samples each | model | CI, cal |
| power | <= 500 uW | 339.6 uW, sibtick_core alone: sibtick_cal, whose clock keeps running after DONE, is not included (not measured) | tt | extracted | CI, loop |
| model_agree | <= 0.3% | 0.156% (ff_hot; tt 0.131%, ss_cold 0.032%) | tt, ss_cold, ff_hot | model and extracted | CI, agree |
| drift_mismatch (stretch) | <= 0.5% | 0.712% (ff_hot): unmet | tt, ss_cold, ff_hot, 20 samples each | model | CI, cal |
| cal_time (stretch) | <= 800 us | 665.5 us | tt, ss_cold, ff_hot, 20 samples each | model | CI, cal |
| f_typ | 31.904-32.096 MHz | 32.006 MHz | tt | extracted | CI, loop |
| lock | <= 2 mV | 1.316 mV (ff_hot) | tt, ss_cold, ff_hot | extracted | CI, loop |
| stab_ptat | >= 45 deg | 86.8 deg | tt, ss_cold, ff_hot | extracted | CI, gen_loop |
| stab_ctat | >= 45 deg | 69.4 deg (ss_cold) | tt, ss_cold, ff_hot | extracted | CI, gen_loop |
| stab_fll | <= 20% | 6.65% (ss_cold, 448 -> 480) | tt, ss_cold, ff_hot | extracted | CI, step |
| stab_int | >= 45 deg | 78.6 deg (ff_hot) | tt, ss_cold, ff_hot | schematic (int) | CI, int_loop |
| startup | >= 1.0 uA | 1.61 uA (ss_cold) | tt, ss_cold, ff_hot | extracted | CI, gen_start |
| logic_bench | 0 failures | 0 | model sets of ss_cold, tt, ff_hot | logic | CI, logic |
| logic_reset | 0 unknown outputs | 0 (RTL and gate netlist) | - | logic | CI, reset |
| flow_route | 0 violations | 0 | sky130hd | logic | CI, flow |
| flow_setup | >= 0 ns | 7.84 ns (slow) | slow and fast, 5% derate | logic | CI, flow |
| flow_hold | >= 0 ns | 0.157 ns (fast) | slow and fast, 5% derate | logic | CI, flow |

## Characteristics

Transistor level, run CI (gen and kdist extracted), unless a line says otherwise.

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
| Settling | EN to within 0.2% of final, supply up and bias settled | 0.67 | 0.94 | 0.59 | us |
| Lock error | largest \|V_C - V_R\| at mid-INT, last 32 cycles | 0.35 | 0.44 | 1.32 | mV |
| Code-step overshoot | 178 -> 210 / 448 -> 480 | 0.11 / 0.36 | 0.08 / 6.65 | 0.18 / 0.23 | % |
| Supply current, locked | sibtick_core alone, average of the last 1 us; sibtick_cal, whose clock keeps running after DONE, is not included (not measured) | 189 | 162 | 227 | uA |
| Power, locked | sibtick_core alone, as above | 340 | 263 | 449 | uW |
| Supply current, EN low | bias generator and current distribution (kdist_en) | 94.2 | 94.3 | 87.6 | uA |
| CLK_OUT duty cycle | CK64 64 MHz, phase_timing | 49.94 | 49.82 | 49.88 | % |
| CLK_OUT period, shortest / longest single cycle | against the average of the last 32 cycles, code 178, 4 us after EN; loop bench, `signoff sim` at each corner, 2026-12-23 | -1.51 / +2.22 | -1.67 / +2.24 | -1.14 / +2.20 | % |
| Bias start-up | least branch current after a 1 ms supply ramp | 2.26 | 1.61 | 1.85 | uA |

Supply current is power over the corner's supply (1.8, 1.62, 1.98 V). The standby figure is from
a block bench of the bias cells; the integrator's preset draws about 5 uA more while EN is low.
The code for 32 MHz is the one the drift and supply benches find and hold: one whole-loop run at
the typical code, then C0's law with one constant from tt, so at the slow and fast corners it
lands within 2.3% of 32 MHz, not on it (on a part, the calibration logic trims to the reference:
below). Mismatch (20 and 10 fixed-seed samples at tt): the generator's OTA offsets 1.19 and
1.59 mV sigma, I_C/I_R 0.25% sigma at 27 C (design notes, bias blocks, "Mismatch").

Beyond the three corners, `make crossings` ran every block and the bracket at the crossings of
process, passives and supply (design notes, "Crossings"): at slow transistors with low R and C,
-40 C, 1.62 V, the IC node sits at 0.627 V, above the 0.6 V its cascode needs (open).

### Calibration (model)

The SAR on the real-number model, 20 fixed-seed mismatch samples at each corner, each sample's
parameters from its own block runs (run CI, cal bench). Error: after calibration at -40, 0, 27, 85
or 125 C, at that temperature; drift: calibrated at 27 C, CODE held over -40..125 C.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Error from 32 MHz after calibration, largest | 0.096 | 0.119 | 0.086 | % |
| The same at the one-sided search's code (no neighbour count) | 0.182 | 0.238 | 0.133 | % |
| Codes found | 162-191 | 19-39 | 415-456 | - |
| Drift after calibration at 27 C, largest (stretch row 0.5%) | 0.442 | 0.583 | 0.712 | % |
| Calibration time, EN to DONE | 665.5 | 665.5 | 665.5 | us |

The model runs 0.03-0.16% below the transistors at code 178 (agree bench of run CI: 31.963 /
24.611 / 43.188 MHz against 32.005 / 24.619 / 43.255 MHz; the design notes,
"The model, the calibration logic and its flow"). The drift under mismatch misses the stretch row
at ss_cold and ff_hot (the integrator's offset and the mirrors' mismatch move with temperature; open
in `signoff/pending`).

### Period jitter (estimate from .noise)

ngspice has no periodic noise analysis and its devices are silent in transient, so no simulation
here gives the ring's jitter. `make jitter` (benches/jitter.sp, 2026-12-22, schematic V-to-I)
estimates the part that .noise reaches: the noise of the tail currents that set the ring's delay
(the V-to-I, its degeneration, the ring's input diode and a stage's tail), averaged over one
CLK_OUT period. At 32 MHz, the period's sigma from that part is 26.0 ps at tt, 19.8 ps at ss_cold
and 39.7 ps at ff_hot (832, 633 and 1270 ppm of the period). The switching devices' own noise and
the integrator's are not in it, so these figures are a lower bound on the period jitter, not a
prediction. The estimate also leaves out the fixed pattern of the four cycles of a frame (CLK_OUT
pin), which is deterministic and comes on top of it. The method is in the design notes ("Jitter
estimate").

## Curves

Frame frequency from EN at the typical code (loop bench; each point is one frame of 4 output
cycles; the ss_cold and ff_hot parts run at their own, untrimmed frequency):

![settling](img/settling.png)

Frequency against temperature at each corner's 32 MHz code (drift bench; the 27 C value is near,
not at, 32 MHz, as above):

![drift](img/drift.png)

Frequency against supply at 27 C at each corner's 32 MHz code (supply bench):

![supply](img/supply.png)

Error from 32 MHz after calibration at each temperature, every mismatch sample of each corner
(model, cal bench):

![calibration error](img/calerror.png)

All four made by `make plots` (scripts/plots.tcl) from the bench runs of run CI: the first three
from its whole-loop runs (loop 4.1 us, drift and supply 3.1 us; gen and kdist extracted), the last
from the cal bench's Icarus logs.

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

## Not characterised

Jitter beyond the .noise estimate above; calibration on transistors (the SAR is judged on the
model; transistor runs take CODE on pins); the other analog cells drawn (sibtick_rc, sibtick_c0,
the integrator, V-to-I, VCO and phase logic are simulated from their schematics); sibtick_cal
placed and routed by the stock flow only, not merged with the analog layout.
