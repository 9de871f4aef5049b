* bracket - before trim, C0 code 0 and full code must bracket 32 MHz by 5% each side
*
* Two whole-loop runs, at code 0 and code 511, TC codes at the typical optimum. The row runs this
* deck at the slow and fast corners at -40 and 125 C. scripts/freq.tcl prints each frequency only
* with proof of lock (a railed loop fails rather than read as a bracket).

.include loop_fixture.spice

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
alterparam code = 0
alterparam code2 = 0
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
write bracket0.raw clk ch int vc vr vctrl en vsup
destroy all
alterparam code = 511
alterparam code2 = 511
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
write bracket511.raw clk ch int vc vr vctrl en vsup
.endc
