* kdist_rout: output resistance of I_R and I_C of sibtick_kdist over 0..0.6 V at the corner's own
* temperature and supply; typical TC codes. rout_ir_mohm, rout_ic_mohm: the least dV/dI over the range.
* dir_pct, dic_pct: current change over 0..0.6 V in % (supply and V_R sensitivity of the mirrors).
* cout_ic_ff, cout_ir_ff: capacitance of the IC and IR outputs at 0.45 V (about their level at lock),
* cout_ic_06_ff at 0.6 V: Im(Y)/w from an .ac run at 10 MHz (the outputs' resistance is far too high
* to count there). The front-end benches load IC with this capacitance (benches/kdist_out.spice).

* The bias lines carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
Vdd vdd 0 {vdd}
Ren vdd en 1k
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
vout vo 0 dc 0 ac 1
vir ir vo 0
vic ic vo 0
xni ibi ibi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
option numdgt=9
dc vout 0 0.6 0.01
let gir = abs(deriv(i(vir)))
let gic = abs(deriv(i(vic)))
let rir = 1e-6/(gir + 1e-15)
let ric = 1e-6/(gic + 1e-15)
meas dc rout_ir_mohm min rir
meas dc rout_ic_mohm min ric
let ir_ua = i(vir)*1e6
let ic_ua = i(vic)*1e6
meas dc ir_0v_ua find ir_ua at=0
meas dc ir_06v_ua find ir_ua at=0.6
meas dc ic_0v_ua find ic_ua at=0
meas dc ic_06v_ua find ic_ua at=0.6
let dir = (ir_06v_ua/ir_0v_ua - 1)*100
let dic = (ic_06v_ua/ic_0v_ua - 1)*100
echo "dir_pct = $&dir"
echo "dic_pct = $&dic"
alter vout dc = 0.45
ac lin 1 10meg 10meg
let cout_ic_ff = -imag(i(vic))/(2*pi*10e6)*1e15
let cout_ir_ff = -imag(i(vir))/(2*pi*10e6)*1e15
print cout_ic_ff cout_ir_ff
alter vout dc = 0.6
ac lin 1 10meg 10meg
let cout_ic_06_ff = -imag(i(vic))/(2*pi*10e6)*1e15
print cout_ic_06_ff
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
