* gen_temp: unit currents of sibtick_gen against temperature at every TC2 code, and R0(T), for the K-fit.
* I_P and I_T are read as kdist reads them: 4 units (lvt 2/8) and a cascode (lvt 2/2 x4) at VCAS,
* into a 0 V probe held at 0.3 V. R0 is sibtick_rc's own (two res_high_po 1.41/23.1 in series:
* four heads, whose TC is not the body's; a single 1.41/46.5, which this bench took first, has two,
* and its TC was 0.11% off at 125 C), read as V(VR)/I_R with I_R = 40 uA. Writes gen_temp.txt
* (temp_c, tc2 code, i_p, i_t, r0) in the run's folder; scripts/kfit.tcl reads it. C0(T) comes
* from the c0 bench (its junction share has a TC; the kit's MIM has none).

* The bias lines carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
.param code=0
Vdd vdd 0 {vdd}
Vb2 b2 0 {vdd*floor(code/4)}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Rb2 b2 tc2_2 1k
Rb1 b1 tc2_1 1k
Rb0 b0 tc2_0 1k
xdut vdd 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen

* bench copies of 4 units each, built as sibtick_kdist builds its outputs
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
xpc pu vcas po vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
vip po 0 0.3
xtu tu vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
xtc tu vcas to vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=4
vit to 0 0.3
* R0: sibtick_rc's, I_R = 40 uA into VR (steering static: PHI_CH low, PHI_CHB high)
irr vdd vrr 40u
xrr vdd 0 vrr nic nvc 0 0 vdd sibtick_rc
rnic nic 0 1meg
rnvc nvc 0 1meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let c = 0
while c < 8
  alterparam code = $&c
  reset
  dc temp -40 125 5
  let tc2 = 0*i(vip) + c
  let ip_ua = i(vip)*1e6
  let it_ua = i(vit)*1e6
  let i_p = i(vip)
  let i_t = i(vit)
  let r0 = v(vrr)/40e-6
  if c = 0
    unset appendwrite
  else
    set appendwrite
    unset wr_vecnames
  end
  wrdata gen_temp.txt tc2 i_p i_t r0
  if c = 3
    meas dc ip_m40_ua find ip_ua at=-40
    meas dc ip_27_ua find ip_ua at=27
    meas dc ip_125_ua find ip_ua at=125
    meas dc it_m40_ua find it_ua at=-40
    meas dc it_27_ua find it_ua at=27
    meas dc it_125_ua find it_ua at=125
  end
  let c = c + 1
end
echo "gen_temp table written: gen_temp.txt"
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
