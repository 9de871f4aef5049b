* supply - locked frequency at 1.62 and 1.98 V against 1.80 V, at one code
*
* The code is the one a calibrated part of this process corner holds: a first run of 2.3 us at
* 1.80 V with the typical code (177) measures f over its last 16 cycles, and the code that gives
* 32 MHz follows from C0's law C(code) = du*(kc0 + code) (kc0 = C(0)/du from the c0 bench). That
* code is then held over the three supplies; the pins follow the supply (every level in the
* fixture is {vdd}). The row runs this deck at 27 C. scripts/drift.tcl prints each frequency (with
* its proof of lock) and dvdd_pct.

.include loop_fixture.spice

.control
save v(clk_out) v(xcore.phi_ch) v(xcore.phi_int) v(xcore.vc) v(xcore.vr) v(xcore.vctrl) v(en) v(vdd)
alterparam vdd = 1.8
reset
tran 0.1n 2.3u
meas tran t16 trig v(clk_out) val=0.9 td=1.5u rise=1 targ v(clk_out) val=0.9 td=1.5u rise=17
* kc0 = C(0) over the net step of one code, from the c0 bench at tt
let kc0 = 507
let ctrim = floor((kc0 + 177) * 16 / t16 / 32e6 - kc0 + 0.5)
if ctrim < 0
  let ctrim = 0
end
if ctrim > 511
  let ctrim = 511
end
echo "supply: the 32 MHz code of this corner is $&ctrim"
alterparam code = $&ctrim
alterparam code2 = $&ctrim
destroy all
foreach v 1.62 1.80 1.98
  alterparam vdd = $v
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
  write supply_{$v}.raw clk ch int vc vr vctrl en vsup
  destroy all
end
.endc
