* gen_start: start-up of sibtick_gen from a 1 ms supply ramp (0 -> vdd), loaded by sibtick_kdist with
* EN tied to the supply through 1 kOhm and TC codes through 1 kOhm (TC1 = 16, TC2 = 4).
* The branch currents are read as the kdist reads them: bench copies of 4 units (lvt 2/8) with a
* cascode (lvt 2/2 x4) at VCAS into a 0 V probe at 0.3 V.
* i_min_ua: the smaller of I_P and I_T 100 us after the ramp; idd_gen_ua: the generator's own supply
* current then; t_start_us: time from the start of the ramp until I_P and I_T both pass 90% of final.

* The bias lines carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
Vdd vdd 0 pwl(0 0 1m {vdd})
vgen vdd vddg 0
Ren vdd en 1k
Rt22 vdd tc2_2 1k
Rt21 0 tc2_1 1k
Rt20 0 tc2_0 1k
Rt14 vdd tc1_4 1k
Rt13 0 tc1_3 1k
Rt12 0 tc1_2 1k
Rt11 0 tc1_1 1k
Rt10 0 tc1_0 1k
xdut vddg 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen
xkd vdd 0 en vbp vbt vcas tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 ir ic ibi ibv sibtick_kdist
xr0 ir 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
xrc ic 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
xni ibi ibi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* bench copies of the unit currents
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
xpc pu vcas po vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
vip po 0 0.3
xtu tu vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
xtc tu vcas to vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
vit to 0 0.3

.control
option numdgt=9
save i(vip) i(vit) i(vgen)
tran 0.5u 1.1m
let ip_ua = i(vip)*1e6
let it_ua = i(vit)*1e6
let ig_ua = i(vgen)*1e6
meas tran ip_ua_end find ip_ua at=1.1m
meas tran it_ua_end find it_ua at=1.1m
meas tran idd_gen_ua find ig_ua at=1.1m
let i_min_ua = ip_ua_end
if it_ua_end < ip_ua_end
  let i_min_ua = it_ua_end
end
print i_min_ua
let ipn = ip_ua/ip_ua_end
let itn = it_ua/it_ua_end
meas tran tp_s when ipn=0.9 rise=last
meas tran tt_s when itn=0.9 rise=last
let t_start_us = tp_s*1e6
if tt_s > tp_s
  let t_start_us = tt_s*1e6
end
print t_start_us
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
