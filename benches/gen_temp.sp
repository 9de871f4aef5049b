* gen_temp: unit currents of sibtick_gen against temperature at every TC2 code, and R0(T), for the K-fit.
* I_P and I_T are read as kdist reads them: 4 units (lvt 2/8) and a cascode (lvt 2/2 x4) at VCAS,
* into a 0 V probe held at 0.3 V. R0 is a res_high_po of the front end's width
* (1.41 um, ~11 kOhm) under 0.45 V. Writes gen_temp.txt (temp_c, tc2 code, i_p, i_t, r0) in the
* run's folder; scripts/kfit.tcl reads it. C0 has no TC in the kit's model: the K-fit reads C0 apart.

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
* R0 as the front end draws it (1.41 um wide, ~11 kOhm)
xr0 r0p 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
vr0 r0s 0 0.45
vr0p r0s r0p 0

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
  let r0 = 0.45/i(vr0p)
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
