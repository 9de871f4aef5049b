# Sibtick

Sibtick is a 32 MHz RC frequency-locked clock for the always-on and boot domain of an SoC on
SKY130 (1.62-1.98 V, -40 to 125 C), designed at transistor level. A sampled front end compares
the voltage that a current I_C builds on C0 in exactly four periods of a 64 MHz ring with the drop
of a second current I_R across R0; a charge-transfer integrator drives the ring until the two
agree, so f_OUT = 2 (I_C/I_R) / (R0 C0). I_R and I_C are mixed from BJT-defined PTAT and CTAT
currents whose ratio cancels the first- and second-order temperature coefficients of R0 C0, with
one resistor type (res_high_po) and MIM capacitors. A 9-bit C0 code trims the frequency against a
1 MHz reference at power-up: a successive-approximation FSM (sibtick_cal, SystemVerilog on
sky130_fd_sc_hd) sets it, judged on a real-number model of the loop whose parameters come from
block runs.

## Block diagram

```
 TC2[2:0]          TC1[4:0]                                     CODE[8:0]
    |                 |                                             |
 [sibtick_gen] --VBP,VBT,VCAS--> [sibtick_kdist] --IR--> R0 ---- VR --+    [sibtick_c0]
  pnp x1 / x5, two OTAs,          cascoded mirrors   --IC--> [sibtick_rc] -- VC --+-- fixed plates +
  start-up, TC2 trim on R_BC      K ratios, TC1 trim       steering, discharge   |   9-bit MIM array
                                  --IB_INT, IB_V2I                               |
                                                    [sibtick_int] C_S samples VC - VR (PHI_INT),
                                                     folded cascode moves it into C_INT (PHI_XFER)
                                                           | VCTRL
                                                    [sibtick_v2i] --IVCO--> [sibtick_vco] --CK64--+
                                                                                                  |
   EN --> analog path and phase counter           [sibtick_phase] <-------------------------------+
                                                   /2 -> CLK_OUT (32 MHz); PHI_DSCH, PHI_CH, PHI_INT, PHI_XFER
```

Leaf cells are xschem schematics in `xschem/`; `spice/sibtick_core.spice` instantiates them; the
phase logic is SystemVerilog in `rtl/`, synthesized by Yosys to sky130_fd_sc_hd and written as a
SPICE subcircuit at build time. The calibration logic (`rtl/sibtick_cal.sv`: RST_N, REF_CLK,
CLK_OUT, EN -> CODE[8:0], DONE) runs in Icarus around the real-number model
(`model/sibtick_model.sv`), and goes through the kit's stock OpenROAD flow by `flow/flow.tcl`. Benches are plain ngspice decks in `benches/`; the frequency,
drift and K-fit measurements are Tcl scripts in `scripts/`. Design notes, with every design
failure met, its cause and fix, are in the design notes (doc/); the review table of the plan's findings is beside them.

## Results

Every figure below is from ngspice at transistor level with the bias generator (sibtick_gen) and
the current distribution (sibtick_kdist) drawn and extracted (capacitance) in every bench, the
whole loop included; the other cells are xschem netlists with junction areas and estimated wire
loads, and the phase logic is synthesized onto the kit's cell netlists. Source:
`signoff run signoff/sibtick.toml` in the CI run of 2026-12-22 on a clean clone of commit 8fcf969
(111.6 min of wall time on the design machine, 43662 s of ngspice CPU, 163.0 us of whole-loop
transient, longest chain 2). Corners: tt (1.8 V,
27 C); ss_cold (ss, 1.62 V, -40 C, R and C high); ff_hot (ff, 1.98 V, 125 C, R and C low).
Whole-loop figures carry their proof of lock. "Open" rows stand in `signoff/pending` with their
reasons. The cal bench runs 20 mismatch samples at each corner; the design notes ("The model,
the calibration logic and its flow") give the model, calibration and logic rows in full.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| f_typ | locked frequency, typical code 178 | 31.904-32.096 MHz at tt | 32.006 | (24.619) | (43.254) | met |
| lock | largest \|V_C - V_R\| at mid-INT, last 32 cycles | <= 2 mV | 0.347 | 0.444 | 1.316 | met |
| settle | EN to within 0.2% of final, with the supply up and the bias settled (datasheet, EN pin) | <= 2.5 us | 0.671 | 0.943 | 0.586 | met |
| power | locked, from VDD, last 1 us; sibtick_core alone: sibtick_cal, whose clock keeps running after DONE, is not included (not measured) | <= 500 uW at tt | 339.6 | (262.6) | (448.9) | met |
| bracket_code0 | code 0, at -40 / 125 C | >= 33.6 MHz | - | 34.199 / 34.103 | 56.915 / 56.894 | met |
| bracket_full | code 511, at -40 / 125 C | <= 30.4 MHz | - | 16.155 / 16.211 | 29.670 / 29.883 | met |
| drift | -40..125 C at the corner's 32 MHz code (178 / 20 / 417) | <= 0.8% | 0.086 | 0.174 | 0.419 | met |
| supply | 1.62 / 1.98 V against 1.80 V, 27 C | <= 0.25% | 0.034 | 0.067 | 0.008 | met |
| stab_fll | overshoot, code steps 178 -> 210 / 448 -> 480 | <= 20% | 0.105 / 0.356 | 0.084 / 6.65 | 0.177 / 0.228 | met |
| stab_int | integrator loop phase margin | >= 45 deg | 81.3 | 86.7 | 78.6 | met |
| stab_ptat / stab_ctat | generator loop phase margins | >= 45 deg | 86.9 / 76.8 | 87.0 / 69.4 | 86.8 / 82.8 | met |
| startup | least branch current after a 1 ms supply ramp | >= 1.0 uA | 2.26 | 1.61 | 1.85 | met |
| cal_error | model + SAR, error after calibration at -40..125 C, 20 samples a corner | <= 0.3% | 0.096 | 0.119 | 0.086 | met |
| model_agree | model against transistors at code 178 (agree bench) | <= 0.3% | 0.131 | 0.032 | 0.156 | met |
| drift_mismatch (stretch) | calibrated at 27 C, CODE held, 20 samples | <= 0.5% | 0.442 | 0.583 | 0.712 | unmet (printed, gates nothing; in `signoff/pending`) |
| cal_time (stretch) | EN to DONE | <= 800 us | 665.5 | 665.5 | 665.5 | met |
| logic_bench / logic_reset | self-checking bench around the model; unknown outputs after reset (RTL and gates) | 0 / 0 | 0 / 0 | - | - | met |
| flow_route / flow_setup / flow_hold | stock ORFS flow on sky130hd, slow and fast corners, 5% derate | 0 / >= 0 ns / >= 0 ns | 0 / 7.84 / 0.157 | - | - | met |

Figures in brackets are printed by the rows' benches at corners the row does not judge. The
project's own rows (bias, C0, front end, phase logic) are met in the same run but one: C0's
largest step is 0.196 / 0.217 / 0.177% (row 0.2%; open at ss_cold, with its analysis and three
attempts in `signoff/pending`), 0.199% at most over 20 mismatch samples at tt. Among the others:
charge window at lock +29.0 / +22.8 / +10.9 ps (row +-50 ps), plate memory 1.2 / 0.9 / 19.4 ppm
(row 100 ppm), I_C/I_R drift of the bias alone 0.074 / 0.118 / 0.119% (row 0.25%), the
integrator's offset with VCTRL as low as 0.46 V at ff_hot, 1.62 V 0.29 mV (row 0.5 mV). The drawn
cells' own configurations (`signoff/sibtick_gen.toml`, `signoff/sibtick_kdist.toml`: DRC, LVS,
their locked rows on the extracted cell, a planted fault) end in SIGNOFF PASS. The design notes
give every figure with its bench, the crossings and the cost of CI; the datasheet (doc/) the
user's view and its curves.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machine (`signoff help`).
`signoff run signoff/sibtick.toml` runs every bench of the specification at the typical, slow and
fast corners and holds each figure to the locked limits (`signoff/sibtick.limits.toml`). Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

## Set-up

Run the main job, the locked loop at the typical corner (prints frequency, settling time, lock
error, CLK_OUT's shortest and longest cycle against the average, and sibtick_core's power; one
4.1 us whole-loop run with gen and kdist extracted, about 65 s of one idle thread a microsecond on
the design machine, so about 5 minutes, estimated from a 0.6 us run of 2026-12-22; the design
notes, "Run time and CI", give the cost of every whole-loop run):

    make loop

Run the tests (the scripts' tests, then `signoff run` on each configuration in `signoff/`):

    make test

`make` alone builds every generated view (netlists, synthesized logic); `make plots` draws the
datasheet's curves from the runs that `make test` leaves (needs ImageMagick's `convert`; not part
of CI); `make jitter` runs the datasheet's jitter estimate from .noise (not part of CI). CI runs `bash .ci/run`, which installs what it uses, builds, runs `make test`, and then
prints its cost from the runs that signoff leaves (`scripts/cicost.tcl`): wall time, ngspice CPU
time, the whole-loop transient it simulated (at most 190 us) and its longest chain of whole-loop
runs in series (at most two).
