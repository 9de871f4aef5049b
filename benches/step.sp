* step - stability of the frequency-locked loop: C0 code steps 2.0 us after EN (t = 2.1 us)
*
* Two whole-loop runs: typical -> typical + 32 (177 -> 209) and 448 -> 480, the highest loop
* gain. scripts/freq.tcl prints overshoot_pct of the per-frame frequency against the mean of the
* last 4 frames, as % of the step, one value a run, each with its proof of lock at the end.

.include loop_fixture.spice
.param tcode = 2.1u

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
alterparam code = 177
alterparam code2 = 209
reset
tran 0.1n 4.1u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
write step_typ.raw clk ch int vc vr vctrl en vsup
destroy all
alterparam code = 448
alterparam code2 = 480
reset
tran 0.1n 4.1u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
write step_high.raw clk ch int vc vr vctrl en vsup
.endc
