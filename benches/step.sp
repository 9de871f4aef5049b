* step - stability of the frequency-locked loop: one whole-loop run with a C0 code step once the
* first lock holds
*
* The step command bench (scripts/loopruns.tcl) runs this deck twice side by side, typical ->
* typical + 32 (178 -> 210) and 448 -> 480, the highest loop gain (code and code2 set after it).
* The code steps at tcode = 1.3 us, 1.2 us after EN, once the first lock holds (the design review,
* DR11): at ss_cold's code 480 (240 ns frames) the step lands early in a frame, and that frame, two
* more to settle and the 8 of the lock proof fit before the end of the 4 us run. The deck writes
* the code on the CODE pins as the vector code; scripts/freq.tcl -step reads the step time from
* it, so tcode below is its one source. freq.tcl prints overshoot_pct of the per-frame frequency
* against the mean of the last 4 frames, as % of the step from the last frame before it, with its
* proof of lock at the end.

.include loop_fixture.spice
.param tcode = 1.3u

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
save v(cb8) v(cb7) v(cb6) v(cb5) v(cb4) v(cb3) v(cb2) v(cb1) v(cb0)
tran 0.1n 4.1u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
let code = (256 * v(cb8) + 128 * v(cb7) + 64 * v(cb6) + 32 * v(cb5) + 16 * v(cb4) + 8 * v(cb3) + 4 * v(cb2) + 2 * v(cb1) + v(cb0)) / v(vdd)
write step.raw clk ch int vc vr vctrl en vsup code
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
