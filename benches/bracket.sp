* bracket - one whole-loop run at one C0 code, before trim: code 0 and full code must bracket
* 32 MHz by 5% each side
*
* The bracket command bench (scripts/loopruns.tcl) runs this deck twice side by side, at code 0
* and at code 511 (code and code2 set after it), TC codes at the typical optimum; the rows run the
* bench at the slow and fast corners at -40 and 125 C. scripts/freq.tcl prints each frequency only
* with proof of lock (a railed loop fails rather than read as a bracket).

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
write bracket.raw clk ch int vc vr vctrl en vsup
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
