* Whole-loop fixture, shared by the whole-loop decks (loop, bracket, drift, supply, step).
* Supply from {vdd}; EN rises at 100 ns with a 100 ps edge through 1 kOhm; CODE, TC1 and TC2 on
* pins, each bit from its own source through 1 kOhm; CLK_OUT loaded with a sky130_fd_sc_hd
* clkbuf_4 input and 20 fF.
*
* Parameters: code (C0 code from t = 0), code2 and tcode (CODE changes to code2 at tcode, with a
* 100 ps edge), tc1, tc2 (trim codes). The typical codes are the defaults below; a deck sets its
* own after this include (the last .param wins).

.include ../spice/sibtick_core.spice

* The whole loop is judged frame by frame to 0.05%. At ngspice's defaults (trapezoidal, reltol
* 1e-3) steps of 0.4 ns across CK64 edges mis-clock the flip-flops and the frame-to-frame numerical
* noise reaches +-0.5%; the trapezoidal rule rings on the switched capacitors. Gear integration with
* steps of at most 0.1 ns (tran 0.1n in the decks) holds the noise to about 0.005% a frame (the
* design notes, the whole loop, failures 1 and 2). Device evaluation dominates the cost, and the
* solver's error control sets the step; at reltol 2e-4, vntol 10 uV, abstol 10 pA, with noopiter
* (straight to gmin stepping at the operating point, where plain Newton fails) and the KLU
* solver, a run costs half of what it did at reltol 1e-4, and f moves by at most 0.01% at every
* corner and both temperature ends, with the same spread, verr and settling. tran 0.2n moved f by
* 0.02%, chgtol 1e-13 by 0.05%, bypass=1 by 0.04%: not used (design notes, "Run time and CI").
.option reltol=2e-4 vntol=1e-5 abstol=1e-11 method=gear noopiter klu

.func bit(x, n) {floor(x / pow(2, n)) - 2 * floor(x / pow(2, n + 1))}
* Typical code 178: with the refitted kdist and the second-cut front end the loop read 32.051 MHz
* at code 177 (loop bench, tt, 2026-12-22, extracted gen and kdist); one step (~0.2%) lower is the
* code nearest 32 MHz.
.param code = 178 code2 = code tcode = 1 tc1 = 16 tc2 = 4 ten = 100n

Vsup vdd 0 {vdd}
Ven  en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
Ren  en_s en 1k

.subckt pin out vdd_level=1.8 b0=0 b1=0 tchange=1
V1 s 0 pwl(0 {vdd_level * b0} {tchange} {vdd_level * b0} {tchange + 100p} {vdd_level * b1})
R1 s out 1k
.ends pin

xc8 cb8 pin vdd_level={vdd} b0={bit(code, 8)} b1={bit(code2, 8)} tchange={tcode}
xc7 cb7 pin vdd_level={vdd} b0={bit(code, 7)} b1={bit(code2, 7)} tchange={tcode}
xc6 cb6 pin vdd_level={vdd} b0={bit(code, 6)} b1={bit(code2, 6)} tchange={tcode}
xc5 cb5 pin vdd_level={vdd} b0={bit(code, 5)} b1={bit(code2, 5)} tchange={tcode}
xc4 cb4 pin vdd_level={vdd} b0={bit(code, 4)} b1={bit(code2, 4)} tchange={tcode}
xc3 cb3 pin vdd_level={vdd} b0={bit(code, 3)} b1={bit(code2, 3)} tchange={tcode}
xc2 cb2 pin vdd_level={vdd} b0={bit(code, 2)} b1={bit(code2, 2)} tchange={tcode}
xc1 cb1 pin vdd_level={vdd} b0={bit(code, 1)} b1={bit(code2, 1)} tchange={tcode}
xc0 cb0 pin vdd_level={vdd} b0={bit(code, 0)} b1={bit(code2, 0)} tchange={tcode}
xt14 tc1_4 pin vdd_level={vdd} b0={bit(tc1, 4)} b1={bit(tc1, 4)}
xt13 tc1_3 pin vdd_level={vdd} b0={bit(tc1, 3)} b1={bit(tc1, 3)}
xt12 tc1_2 pin vdd_level={vdd} b0={bit(tc1, 2)} b1={bit(tc1, 2)}
xt11 tc1_1 pin vdd_level={vdd} b0={bit(tc1, 1)} b1={bit(tc1, 1)}
xt10 tc1_0 pin vdd_level={vdd} b0={bit(tc1, 0)} b1={bit(tc1, 0)}
xt22 tc2_2 pin vdd_level={vdd} b0={bit(tc2, 2)} b1={bit(tc2, 2)}
xt21 tc2_1 pin vdd_level={vdd} b0={bit(tc2, 1)} b1={bit(tc2, 1)}
xt20 tc2_0 pin vdd_level={vdd} b0={bit(tc2, 0)} b1={bit(tc2, 0)}

xcore vdd 0 en tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 tc2_2 tc2_1 tc2_0
+ cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 clk_out sibtick_core

xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
cload clk_out 0 20f
