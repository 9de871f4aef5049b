* loop - the locked loop at its typical codes: frequency, settling, lock and power
*
* One whole-loop run: supply up, EN rises at 100 ns, 4 us from EN. scripts/freq.tcl reads
* loop.raw and prints f_mhz (final 32 output cycles, only with proof of lock), settle_us, verr_mv
* and cycle_short_pct / cycle_long_pct (CLK_OUT's shortest and longest single period in those 32
* cycles against their average); power_uw is the mean power from VDD of sibtick_core alone over the
* last 1 us.

.include loop_fixture.spice

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd) i(vsup)
tran 0.1n 4.1u
let clk = v(clk_out)
let ch = v(xcore.phi_ch)
let int = v(xcore.phi_int)
let vc = v(xcore.vc)
let vr = v(xcore.vr)
let vctrl = v(xcore.vctrl)
let en = v(en)
let vsup = v(vdd)
write loop.raw clk ch int vc vr vctrl en vsup
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=3.1u to=4.1u
let power_uw = pavg * 1e6
print power_uw
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
