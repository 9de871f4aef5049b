* params_bias - part of the parameter deck (benches/params.sp): I_R(T), I_C(T) and R0(T)
*
* The circuit of benches/kdist_temp.sp: sibtick_gen feeds sibtick_kdist at the typical TC codes
* (TC1 = 16, TC2 = 4); I_R drives R0 of sibtick_rc, I_C goes into 0.3 V (mid-range of V_C).
* One operating point at each of -40, 0, 27, 85, 125 C (kdist_temp sweeps 5 C steps). Appends
*   bias TEMP ir_ua ic_ua r0_kohm
* to params.out in the run folder. R0 = V(VR) / I_R with R0's own heads, as the loop sees it. At
* tfull (the corner's own temperature, set by scripts/params.tcl) I_R, I_C (A) and R0 (Ohm) go to
* the variables ir_full, ic_full, r0_full for the window's run (benches/params_win.sp); the list
* tvlist holds each temperature and its V_R = I_R R0, the lock level, for the c0 part.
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
set num_threads=1
if $?ptemps = 0
  set ptemps = ( -40 0 27 85 125 )
end
if $?tfull = 0
  set tfull = 27
end
set tvlist = ( )
foreach tc $ptemps
  option temp = $tc
  op
  let ir_ua = i(vir)*1e6
  let ic_ua = i(vic)*1e6
  let r0_kohm = v(vr)/i(vir)*1e-3
  echo "bias $tc $&ir_ua $&ic_ua $&r0_kohm" >> params.out
  let vrt = v(vr)
  set tvlist = ( $tvlist $tc $&vrt )
  if $tc = $tfull
    let irf = i(vir)
    let icf = i(vic)
    let r0f = v(vr)/i(vir)
    set ir_full = "$&irf"
    set ic_full = "$&icf"
    set r0_full = "$&r0f"
  end
  destroy all
end
.endc
.end
