* trim_search - the trim search's one short whole-loop run: the typical code (177), its frequency
* over the last 8 output cycles
*
* The drift and supply command benches (scripts/loopruns.tcl) run this deck first, at 27 C (drift,
* the corner's supply) or at 1.80 V (supply, the corner's temperature); scripts/trim.tcl turns the
* frequency into the code that gives 32 MHz at the corner by C0's law, C(code) = du (kc0 + code)
* with kc0 = 507 from the c0 bench at tt. The run ends 1.5 us after EN (1.6 us): long enough that
* the loop has settled over its last 8 cycles at every corner, and at each corner the code found
* is the one that the first cut's 2.3 us run finds (design notes, "Run time and CI").

.include loop_fixture.spice

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
tran 0.1n 1.6u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
write trim_search.raw clk ch int vc vr vctrl en vsup
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
