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
* 3.1 us: 3.0 us from EN. The lock proof's last 8 frames agree within 0.019% at every corner and
* temperature at 3.1 us (the slow corner's runs fail it at 2.6 us, 0.053-0.105%), and f moves by
* at most 0.006% from 3.1 to 4.1 us (read off 4.1 us runs of this deck at tt, ss_cold and
* ff_hot, cut at 3.1 us: design notes, "Run time and CI"); the 1 us saved a run is 24 us of CI's
* whole-loop transient.
tran 0.1n 3.1u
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
