# Sibtick

Sibtick is a 32 MHz RC frequency-locked clock for the always-on and boot domain of an SoC on
SKY130 (1.62-1.98 V, -40 to 125 C), designed at transistor level. A sampled front end compares
the voltage that a current I_C builds on C0 in exactly four periods of a 64 MHz ring with the drop
of a second current I_R across R0; a charge-transfer integrator drives the ring until the two
agree, so f_OUT = 2 (I_C/I_R) / (R0 C0). I_R and I_C are mixed from BJT-defined PTAT and CTAT
currents whose ratio cancels the first- and second-order temperature coefficients of R0 C0, with
one resistor type (res_high_po) and MIM capacitors. A 9-bit C0 code trims the frequency against a
1 MHz reference (the successive-approximation logic that sets it is not built yet).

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
SPICE subcircuit at build time. Benches are plain ngspice decks in `benches/`; the frequency,
drift and K-fit measurements are Tcl scripts in `scripts/`. Design notes, with every design
failure met, its cause and fix, are in the design notes (docs/); the review table of the plan's findings is beside them.

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire
loads, and the synthesized phase logic on the kit's cell netlists), simulated in ngspice through
`signoff`; nothing is extracted yet and the real-number model is not built. Runs: `signoff sim
signoff/sibtick.toml BENCH` on 2026-12-21 at the corners named (tt: 1.8 V, 27 C; ss_cold: ss,
1.62 V, -40 C, R and C high; ff_hot: ff, 1.98 V, 125 C, R and C low).

RESULTS_TABLE

Open items (unmet rows, parts not built) are listed, with their reasons, in `signoff/pending`,
which CI prints.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machine (`signoff help`).
`signoff run signoff/sibtick.toml` runs every bench of the specification at the typical, slow and
fast corners and holds each figure to the locked limits (`signoff/sibtick.limits.toml`). Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

## Set-up

Run the main job, the locked loop at the typical corner (prints frequency, settling time, lock
error and power; about 5 minutes):

    make loop

Run the tests (the scripts' tests, then `signoff run` on each configuration in `signoff/`):

    make test

`make` alone builds every generated view (netlists, synthesized logic). CI runs `bash .ci/run`,
which installs what it uses, builds, and runs `make test`.
