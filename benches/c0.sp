* c0: C0 as the loop sees it, at every code, with the switches in place
*
* Method. After a PHI_DSCH (VC to VSS through the discharge switch of sibtick_rc, the off bits'
* bottom plates through their ties), PHI_DSCH falls, an ideal current Iq starts and
* C = Iq*t / (VT - V0): t is the time V_C takes from V0 (its value as the current starts, after
* the switches' charge injection) to VT = 0.45 V, the lock level V_R at 27 C. A transient is used
* and not .ac: an off bit's bottom plate floats, and its voltage (with it the junction capacitance
* that the loop sees) follows from the charge that the tie left, which an operating point does not
* know. One front end (sibtick_rc and sibtick_c0, VC with the core's wire load) is measured at
* codes 0, 2^i, 511 and 178, one transient each (alterparam and reset keep the same circuit, and
* under mismatch the same draw). The bits are separate circuits at equal V_C, so
* C(code) = C(0) + the sum of the one-hot increments; codes 511 and 178 check that sum.
*
* Table. The deck writes c0_table.txt in its run folder: "code c_ff" for all 512 codes (C in fF,
* six significant digits), after comment lines giving the temperature and supply, and a last line
* "end" (a cut table is then seen as cut). With samples
* each run (sample) writes its own table: the real-number model takes each sample's C0 from it.
* scripts/c0step.tcl (the bench's post) reads the table and prints step_worst_pct and
* step_worst_code (the largest step C(k+1)/C(k) - 1 over the 511 steps, in %, and its k) and
* step_least_pct, step_least_code (the smallest, above zero where C0 is monotonic).
*
* Figures of the deck. c0_pf, cfull_pf, c178_pf: C at codes 0, 511, 178 (pF). step_lsb_ff: the
* increment of bit 0. off_share_pct: the part of C(178) due to the off units,
* C(178) - (C(511) - 511 u) - 178 u, with u the unit by the kit's law at this corner (u_ff).
* sum_err_pct: the sum of increments against the runs at 511 and 178. r0_27_kohm: R0 of
* sibtick_rc at this temperature (I_R into it), taken back to 27 C by the ratio R(27 C)/R(T) of a
* bench copy of R0 simulated at both temperatures, heads included (the bias currents' TC cancels
* R0's; the body TC alone was 0.5% off at -40 C: the design review, DR17). Bracket by the kit's
* law, with I_C/I_R = 1:
* f_code0_mhz, f_full_mhz = 2/(R0*C) at codes 0 and 511 (rows: >= 33.6 at the slow corner,
* <= 30.4 at the fast one, each less 0.8% drift allowance), and code_32mhz, the code nearest
* 32 MHz were this corner the typical one.

.include ../spice/sibtick_wires.spice
.include kdist_out.spice

.func bit(x, n) {floor(x / pow(2, n)) - 2 * floor(x / pow(2, n + 1))}
.param code = 0
.param iq = 100u
.param ton = 25n

vdd vdd 0 {vdd}
* PHI_DSCH high until 20 ns, 100 ps edge, through the source resistance of a logic output
vds dsch_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rds dsch_s dsch 100
cw_dsch dsch 0 {cw_dsch}
* code pins, each through 1 kOhm
vb8 b8s 0 {vdd*bit(code, 8)}
vb7 b7s 0 {vdd*bit(code, 7)}
vb6 b6s 0 {vdd*bit(code, 6)}
vb5 b5s 0 {vdd*bit(code, 5)}
vb4 b4s 0 {vdd*bit(code, 4)}
vb3 b3s 0 {vdd*bit(code, 3)}
vb2 b2s 0 {vdd*bit(code, 2)}
vb1 b1s 0 {vdd*bit(code, 1)}
vb0 b0s 0 {vdd*bit(code, 0)}
rb8 b8s b8 1k
rb7 b7s b7 1k
rb6 b6s b6 1k
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
* I_R (R0 of this corner) and I_C, dumped (PHI_CH low, PHI_CHB high: the steering switch's drain at
* its level in the loop), each with the capacitance of kdist's output
xir vdd 0 vdd vr kdist_out cw=97f
xic vdd 0 vdd ic kdist_out
cw_vr vr 0 {cw_vr}
cw_ic ic 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic vc dsch 0 vdd sibtick_rc
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
iq 0 vc pwl(0 0 {ton} 0 {ton+0.1n} {iq})

* a bench copy of R0 as sibtick_rc draws it (two res_high_po 1.41/23.1 in series), for R(27 C)/R(T)
ir0c 0 r0c 40u
xr0c1 r0c r0m 0 sky130_fd_pr__res_high_po w=1.41 l=23.1
xr0c2 r0m 0 0 sky130_fd_pr__res_high_po w=1.41 l=23.1

* the kit's law for the unit at this corner (fF), for the control section
.param u_kit = {sw_cap_mim_ca*(2+sw_cap_mim_dw*1e6)*(2+sw_cap_mim_dw*1e6)}
bu ukit 0 v={u_kit*1e15}
btp tp 0 v={temper}
bvd vd 0 v={vdd}

.control
set num_threads=1
option numdgt=9
save v(vc) v(vr) v(ukit) v(tp) v(vd) v(r0c)
* R0's copy at this temperature and at 27 C (operating points), then back to this temperature
op
let rcv = v(r0c)
let tcv = v(tp)
set rct = $&rcv
set tcorner = $&tcv
option temp = 27
op
let rcv = v(r0c)
set rc27 = $&rcv
option temp = $tcorner
* the constants and tables below go to the constants plot, which the transient's plot still sees
setplot const
let iq = 100e-6
let vt = 0.45
let tq = 25.05e-9
* C at each code (pF). V_C rises monotonically, so it crosses VT after its last sample below VT
* (interpolated); V0 is the last sample before 24.9 ns.
let codes = vector(12)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 64
let codes[8] = 128
let codes[9] = 256
let codes[10] = 511
let codes[11] = 178
let cm = vector(12)
let n = 0
while n < 12
  let cn = codes[n]
  alterparam code = $&cn
  reset
  tran 0.05n 80n
  let tt = time
  let nb = length(tt)
  let i0 = mean(tt lt 24.9e-9)*nb - 1
  let vv = v(vc)
  let ix = mean(vv lt vt)*nb
  if ix > nb - 1
    echo "error: V_C does not reach VT at code $&cn"
    quit 1
  end
  let tx = tt[ix-1] + (vt - vv[ix-1])*(tt[ix] - tt[ix-1])/(vv[ix] - vv[ix-1])
  let c_n = 1e12*iq*(tx - tq)/(vt - vv[i0])
  let cm[$&n] = c_n
  let vr = v(vr)
  let r0_kohm = vr[nb-1]/40e-6*1e-3
  let ukv = v(ukit)
  let u_ff = ukv[0]
  let tpv = v(tp)
  let temp_c = tpv[0]
  let vdv = v(vd)
  let vdd_v = vdv[0]
  let n = n + 1
end
* one-hot increments (pF)
let d = vector(9)
let i = 0
while i < 9
  let d[$&i] = cm[$&i + 1] - cm[0]
  let i = i + 1
end
* C at all 512 codes
let k = vector(512)
let ck = cm[0] + 0*k
let i = 0
while i < 9
  let bit = floor(k/(2^i)) - 2*floor(k/(2^(i+1)))
  let ck = ck + bit*d[i]
  let i = i + 1
end
let c0_pf = cm[0]
let cfull_pf = cm[10]
let c178_pf = cm[11]
let sum_err_pct = 100*max(abs(ck[511]/cfull_pf - 1), abs(ck[178]/c178_pf - 1))
let step_lsb_ff = 1e3*d[0]
let off_share_pct = 100*(c178_pf - cfull_pf + 333*u_ff*1e-3)/c178_pf
let r0_27_kohm = r0_kohm*$rc27/$rct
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
* the table, for scripts/c0step.tcl and the real-number model
echo "# c0 table of sibtick_c0 with sibtick_rc (benches/c0.sp): code, C in fF" > c0_table.txt
echo "# temp_c $&temp_c vdd_v $&vdd_v" >> c0_table.txt
let j = 0
while j < 512
  let cf = 1e3*ck[j]
  echo "$&j $&cf" >> c0_table.txt
  let j = j + 1
end
echo "end" >> c0_table.txt
print c0_pf cfull_pf c178_pf step_lsb_ff off_share_pct u_ff sum_err_pct
print r0_kohm r0_27_kohm f_code0_mhz f_full_mhz code_32mhz
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
