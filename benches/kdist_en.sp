* kdist_en: sibtick_kdist output settling after EN rises (100 ps edge through 1 kOhm at 1 us), with
* sibtick_gen running from supply-up. I_R drives R0 (res_high_po 1.41/46.5), I_C goes into 0.3 V,
* IB_INT and IB_V2I into NMOS diodes 4/4. Typical TC codes (TC1 = 15, TC2 = 4).
* settle_ns: from EN at 50% to the last time I_C/I_R leaves +-0.05% of its value at 3 us.
* ib_int_ua, ib_v2i_ua, ir_end_ua, ic_end_ua: outputs at 3 us. ir_off_na: I_R while EN is low.
* idd_standby_ua, idd_on_ua: supply current of generator and kdist, EN low (0.9 us) and high (3 us).

Vdd vdd 0 {vdd}
Ven en_s 0 pwl(0 0 1u 0 1.0001u {vdd})
Vhalf half 0 {vdd/2}
Ren en_s en 1k
Rt22 vdd tc2_2 1k
Rt21 0 tc2_1 1k
Rt20 0 tc2_0 1k
Rt14 0 tc1_4 1k
Rt13 vdd tc1_3 1k
Rt12 vdd tc1_2 1k
Rt11 vdd tc1_1 1k
Rt10 vdd tc1_0 1k
xgen vdd 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen
xdut vdd 0 en vbp vbt vcas tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 ir ic ibi ibv sibtick_kdist
vir ir vr 0
xr0 vr 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
vic ic 0 0.3
vbi ibi ibin 0
xni ibin ibin 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vbv ibv ibvn 0
xnv ibvn ibvn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
option numdgt=9
save i(vir) i(vic) i(vbi) i(vbv) v(vbp) v(vbt) v(en) v(half) i(vdd)
* Gear integration: the trapezoidal rule rings on the probe currents of the ideal sources
option method=gear
tran 1n 3u
let ratio = i(vic)/(i(vir) + 1e-12)
meas tran ratio_final find ratio at=2.99u
let err = abs(ratio/ratio_final - 1)
meas tran t_en_s when v(en)=v(half) rise=1
meas tran t_last_s when err=5e-4 fall=last
let settle_ns = (t_last_s - t_en_s)*1e9
print settle_ns
let ir_na = i(vir)*1e9
let ib_ua = i(vbi)*1e6
let iv_ua = i(vbv)*1e6
let ir_ua = i(vir)*1e6
let ic_ua = i(vic)*1e6
meas tran ir_off_na find ir_na at=0.9u
let idd_ua = -i(vdd)*1e6
meas tran idd_standby_ua find idd_ua at=0.9u
meas tran idd_on_ua find idd_ua at=2.99u
meas tran ib_int_ua find ib_ua at=2.99u
meas tran ib_v2i_ua find iv_ua at=2.99u
meas tran ir_end_ua find ir_ua at=2.99u
meas tran ic_end_ua find ic_ua at=2.99u
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
