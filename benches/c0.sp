* c0: C0 as the loop sees it, at every code, with the switches in place
*
* Method. After a PHI_DSCH (VC to VSS through the discharge switch of sibtick_rc, the off bits'
* bottom plates through their ties), PHI_DSCH falls, an ideal current Iq starts and
* C = Iq*t / (VT - V0): t is the time V_C takes from V0 (its value as the current starts, after
* the switches' charge injection) to VT = 0.45 V, the lock level V_R at 27 C. A transient is used
* and not .ac: an off bit's bottom plate floats, and its voltage (with it the junction capacitance
* that the loop sees) follows from the charge that the tie left, which an operating point does not
* know. The bits are separate circuits at equal V_C, so C(code) = C(0) + the sum of the one-hot
* increments; 12 copies run side by side (codes 0, 2^i, 511 and 178; 511 and 178 check the sum).
*
* Figures. c0_pf, cfull_pf, c178_pf: C at codes 0, 511, 178 (pF). step_max_pct, step_min_pct: the
* largest and smallest of the 511 steps, as % of C at the lower code. off_share_pct: the part of
* C(178) due to the off units, C(178) - (C(511) - 511 u) - 178 u, with u the unit by the kit's law
* at this corner (u_ff). sum_err_pct: the sum of increments against the copies at 511 and 178.
* r0_27_kohm: R0 of sibtick_rc, measured at this temperature and taken back to 27 C with the body
* TC of res_high_po (the bias currents' TC cancels R0's; the heads, ~4% of R0, have none, so this
* is within 0.2%). Bracket by the kit's law, with I_C/I_R = 1: f_code0_mhz, f_full_mhz = 2/(R0*C)
* at codes 0 and 511 (rows: >= 33.6 at the slow corner, <= 30.4 at the fast one, each less 0.8%
* drift allowance), and code_32mhz, the code nearest 32 MHz were this corner the typical one.

.param iq = 100u
.param ton = 25n

vdd vdd 0 {vdd}
* PHI_DSCH high until 20 ns, 100 ps edge, through the source resistance of a logic output
vds dsch_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rds dsch_s dsch 100
* static code levels through 1 kOhm
rhi hi vdd 1k
rlo lo 0 1k
* R0 at this corner: I_R (40 uA) into VR of copy 0
ir vdd vr0 40u
rvrx vrx 0 1meg

.subckt c0copy vdd dsch vc vr b8 b7 b6 b5 b4 b3 b2 b1 b0
xrc vdd 0 vr ic vc dsch 0 vdd sibtick_rc
* I_C, dumped (PHI_CHB high): keeps the steering switch's drain at its level in the loop
iic vdd ic 40u
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
iq 0 vc pwl(0 0 {ton} 0 {ton+0.1n} {iq})
.ends

* code pins: CODE[8] first
x0   vdd dsch vc0   vr0 lo lo lo lo lo lo lo lo lo c0copy
xb0  vdd dsch vcb0  vrx lo lo lo lo lo lo lo lo hi c0copy
xb1  vdd dsch vcb1  vrx lo lo lo lo lo lo lo hi lo c0copy
xb2  vdd dsch vcb2  vrx lo lo lo lo lo lo hi lo lo c0copy
xb3  vdd dsch vcb3  vrx lo lo lo lo lo hi lo lo lo c0copy
xb4  vdd dsch vcb4  vrx lo lo lo lo hi lo lo lo lo c0copy
xb5  vdd dsch vcb5  vrx lo lo lo hi lo lo lo lo lo c0copy
xb6  vdd dsch vcb6  vrx lo lo hi lo lo lo lo lo lo c0copy
xb7  vdd dsch vcb7  vrx lo hi lo lo lo lo lo lo lo c0copy
xb8  vdd dsch vcb8  vrx hi lo lo lo lo lo lo lo lo c0copy
xall vdd dsch vc511 vrx hi hi hi hi hi hi hi hi hi c0copy
* 178 = 0 1011 0010
x178 vdd dsch vc178 vrx lo hi lo hi hi lo lo hi lo c0copy

* the kit's law for the unit at this corner (fF), and the body TC factor of R0 from 27 C to this
* temperature, for the control section
.param u_kit = {sw_cap_mim_ca*(2+sw_cap_mim_dw*1e6)*(2+sw_cap_mim_dw*1e6)}
.param tc1r = tc1sky130_fd_pr__res_generic_pobody
.param tc2r = tc2sky130_fd_pr__res_generic_pobody
bu ukit 0 v={u_kit*1e15}
btc rtc 0 v={(1+tc1r*(temper-30)+tc2r*(temper-30)*(temper-30))/(1+tc1r*(27-30)+tc2r*(27-30)*(27-30))}

.control
set num_threads=1
save v(vc0) v(vcb0) v(vcb1) v(vcb2) v(vcb3) v(vcb4) v(vcb5) v(vcb6) v(vcb7) v(vcb8) v(vc511) v(vc178) v(vr0) v(ukit) v(rtc)
tran 0.05n 80n
let iq = 100e-6
let vt = 0.45
let tq = 25.05e-9
* C of each copy (pF). V_C rises monotonically, so it crosses VT after its last sample below VT
* (interpolated); V0 is the last sample before 24.9 ns.
let tt = time
let nb = length(tt)
let i0 = mean(tt lt 24.9e-9)*nb - 1
foreach n vc0 vcb0 vcb1 vcb2 vcb3 vcb4 vcb5 vcb6 vcb7 vcb8 vc511 vc178
  let vv = v($n)
  let ix = mean(vv lt vt)*nb
  if ix > nb - 1
    echo "error: $n does not reach VT"
    quit 1
  end
  let v0_$n = vv[i0]
  let tx = tt[ix-1] + (vt - vv[ix-1])*(tt[ix] - tt[ix-1])/(vv[ix] - vv[ix-1])
  let c_$n = 1e12*iq*(tx - tq)/(vt - v0_$n)
end
* one-hot increments (pF)
let d = vector(9)
let d[0] = c_vcb0 - c_vc0
let d[1] = c_vcb1 - c_vc0
let d[2] = c_vcb2 - c_vc0
let d[3] = c_vcb3 - c_vc0
let d[4] = c_vcb4 - c_vc0
let d[5] = c_vcb5 - c_vc0
let d[6] = c_vcb6 - c_vc0
let d[7] = c_vcb7 - c_vc0
let d[8] = c_vcb8 - c_vc0
* C at all 512 codes, and the 511 steps
let k = vector(512)
let ck = c_vc0 + 0*k
let i = 0
while i < 9
  let bit = floor(k/(2^i)) - 2*floor(k/(2^(i+1)))
  let ck = ck + bit*d[i]
  let i = i + 1
end
let pct = 100*(ck[1,511] - ck[0,510])/ck[0,510]
let c0_pf = c_vc0
let cfull_pf = c_vc511
let c178_pf = c_vc178
let sum_err_pct = 100*max(abs(ck[511]/c_vc511 - 1), abs(ck[178]/c_vc178 - 1))
let step_max_pct = vecmax(pct)
let step_min_pct = vecmin(pct)
let step_lsb_ff = 1e3*d[0]
let ukit = v(ukit)
let u_ff = ukit[0]
let off_share_pct = 100*(c_vc178 - c_vc511 + 333*u_ff*1e-3)/c_vc178
let vr = v(vr0)
let rtc = v(rtc)
let r0_kohm = vr[length(vr)-1]/40e-6*1e-3
let r0_27_kohm = r0_kohm/rtc[0]
let f_code0_mhz = 2/(r0_27_kohm*1e3*c0_pf*1e-12)*1e-6
let f_full_mhz = 2/(r0_27_kohm*1e3*cfull_pf*1e-12)*1e-6
let ctyp_pf = 2/(r0_27_kohm*1e3*32e6)*1e12
let dist = abs(ck - ctyp_pf)
let code_32mhz = 0
let j = 0
while j < 512
  if dist[j] < dist[code_32mhz]
    let code_32mhz = j
  end
  let j = j + 1
end
print c0_pf cfull_pf c178_pf step_max_pct step_min_pct step_lsb_ff off_share_pct u_ff sum_err_pct
print r0_kohm r0_27_kohm f_code0_mhz f_full_mhz code_32mhz
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
