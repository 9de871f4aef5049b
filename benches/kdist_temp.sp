* kdist_temp: I_R(T), I_C(T) and I_C/I_R(T) of sibtick_kdist fed by sibtick_gen, typical TC codes
* (TC1 = 16, TC2 = 4, from scripts/kfit.tcl). I_R drives R0 of sibtick_rc (two res_high_po 1.41/23.1,
* ~11 kOhm); I_C goes into 0.3 V (mid-range of V_C); IB_INT and IB_V2I into NMOS diodes 4/4.
* drift_pct: max |f(T)/f(27) - 1| of f ~ (I_C/I_R)/R0, -40..125 C (C0 flat: C0's junction TC enters
* the K-fit from the c0 bench, and the drift row). f_m40, f_85, f_125: f(T)/f(27) at -40, 85, 125 C.

* The bias lines carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 1k
* TC2 = 4 (100), TC1 = 16 (10000), logic levels through 1 kOhm
Rt22 vdd tc2_2 1k
Rt21 0 tc2_1 1k
Rt20 0 tc2_0 1k
Rt14 vdd tc1_4 1k
Rt13 0 tc1_3 1k
Rt12 0 tc1_2 1k
Rt11 0 tc1_1 1k
Rt10 0 tc1_0 1k
xgen vdd 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen
xdut vdd 0 en vbp vbt vcas tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 ir ic ibi ibv sibtick_kdist
vir ir vr 0
xrr vdd 0 vr nic nvc 0 0 vdd sibtick_rc
rnic nic 0 1meg
rnvc nvc 0 1meg
vic ic 0 0.3
xni ibi ibi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
option numdgt=9
dc temp -40 125 5
let ir_ua = i(vir)*1e6
let ic_ua = i(vic)*1e6
let ratio = ic_ua/ir_ua
let r0 = v(vr)/i(vir)
let f = ratio/(r0/11000)
meas dc ir_27_ua find ir_ua at=27
meas dc ic_27_ua find ic_ua at=27
meas dc ratio_27 find ratio at=27
meas dc f_27 find f at=27
let dev = abs(f/f_27 - 1)*100
meas dc drift_pct max dev
meas dc dev_m40_pct find dev at=-40
meas dc dev_125_pct find dev at=125
let fr = f/f_27
meas dc f_m40 find fr at=-40
meas dc f_85 find fr at=85
meas dc f_125 find fr at=125
meas dc vr_m40_v find v(vr) at=-40
meas dc vr_27_v find v(vr) at=27
meas dc vr_125_v find v(vr) at=125
meas dc ib_int_27_v find v(ibi) at=27
meas dc ib_v2i_27_v find v(ibv) at=27
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
