* trimmed - one whole-loop run at the corner's 32 MHz code, TC codes at the typical optimum, no
* mismatch
*
* The drift and supply command benches (scripts/loopruns.tcl) run this deck side by side at the
* code their trim search found (code and code2 set after it): drift at -40, 0, 27, 85 and 125 C
* (the corner's supply), supply at 1.62, 1.80 and 1.98 V (the corner's temperature; the pins
* follow the supply, as every level in the fixture is {vdd}). scripts/drift.tcl prints each
* frequency with its proof of lock, and drift_pct or dvdd_pct.

.include loop_fixture.spice

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
tran 0.1n 4.1u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
write trimmed.raw clk ch int vc vr vctrl en vsup
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
