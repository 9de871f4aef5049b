* params_win - part of the parameter deck (benches/params.sp): the charge window t_win
*
* The circuit and method of benches/rc_window.sp at the temperature tfull (the corner's own, set by
* scripts/params.tcl). Its chain a (the front end driven by sibtick_phase, code 178, the loop's
* loads) against its reference r1 (the same rc and c0 taking an ideal I_C for exactly 4 T):
* win_ps = 4 T ((V_C - V0) / (V_C,ref - V0,ref) - 1), rc_window's win_ps. Where rc_window.sp takes
* 40 uA for both currents and T = 15.625 ns and reaches the lock level by interpolating three codes,
* here I_R and I_C are the bias run's at tfull and T the lock's, T = C(178) I_R R0 / (4 I_C)
* (ir_full, ic_full, r0_full, c178_full from the bias and c0 parts of the same run), so that V_C
* ends at V_R = I_R R0 and I_C's dump node sits at I_C R0, as in the loop.
* The window's slope against the dump node's level less V_C at the end: the front end with its
* phases from sources (rc_window's chains p), at codes 178 and 128 (V_C ends about 7% higher, the
* dump node where it was), each against its reference: wp178_ps, wp128_ps and V_C at their ends.
* scripts/params.tcl takes the window at each temperature along that slope from tfull's, with
* (I_C - I_R) R0 of the bias part at that temperature as the level difference (at lock V_C ends at
* V_R = I_R R0, the dump node sits at I_C R0).
* Shortened: frame 1 of chain a (rc_window: frame 2; at tt, 15.625 ns, 40 uA, 0.2 ns steps the two
* gave 35.9 and 35.4 ps), steps of at most 0.1 ns (rc_window.sp: 0.05 ns; at tt, 27 C, 0.1 ns gave
* 16.0 ps against 20.0 ps). Left out: rc_window's chains p0, p2 and c, its residue and headroom
* figures; the window's change with temperature other than through that level (the phase logic's
* delays). Appends
*   win TFULL win_ps wp178_ps wp128_ps vc178_end_v vc128_end_v
* to params.out in the run folder.
.include ../spice/sibtick_wires.spice
.include kdist_out.spice

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_s en 1k
rhi hi vdd 1k
rlo lo 0 1k

* the front end driven by sibtick_phase, with the loop's loads
.subckt fe vdd en vc vr ic_o b8 b7 b6 b5 b4 b3 b2 b1 b0 tper=15.625n
vck ck_s 0 pulse(0 {vdd} 10n 0.1n 0.1n {tper/2 - 0.1n} {tper})
rck ck_s ck 1k
xph vdd 0 ck en clk_out dsch xfer xferb ch chb int intb sibtick_phase
xbuf clk_out 0 0 vdd vdd clko sky130_fd_sc_hd__clkbuf_4
cl0 clk_out 0 20f
cl2 xfer 0 50f
cl3 xferb 0 50f
cl4 int 0 50f
cl5 intb 0 50f
cw_ck64 ck 0 {cw_ck64}
cw_out clk_out 0 {cw_out}
cw_dsch dsch 0 {cw_dsch}
cw_ch ch 0 {cw_ch}
cw_chb chb 0 {cw_chb}
cw_int int 0 {cw_int}
cw_intb intb 0 {cw_intb}
cw_xfer xfer 0 {cw_xfer}
cw_xferb xferb 0 {cw_xferb}
xir vdd 0 en vr kdist_out cw=97f i={iwr}
xic vdd 0 en ic_o kdist_out i={iwc}
cw_vr vr 0 {cw_vr}
cw_ic ic_o 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic_o vc dsch ch chb sibtick_rc
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
.ends

* the front end with its phases from sources
.subckt fs vdd vc b8 b7 b6 b5 b4 b3 b2 b1 b0 tper=15.625n
vch ch_s 0 pwl(0 0 {10n + 2*tper} 0 {10n + 2*tper + 0.1n} {vdd} {10n + 6*tper} {vdd} {10n + 6*tper + 0.1n} 0)
vchb chb_s 0 pwl(0 {vdd} {10n + 2*tper} {vdd} {10n + 2*tper + 0.1n} 0 {10n + 6*tper} 0 {10n + 6*tper + 0.1n} {vdd})
vds dsch_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {10n + 8*tper} 0 {10n + 8*tper + 0.1n} {vdd} {10n + 9.5*tper} {vdd} {10n + 9.5*tper + 0.1n} 0)
rch ch_s ch 300
rchb chb_s chb 300
rds dsch_s dsch 300
cw_dsch dsch 0 {cw_dsch}
cw_ch ch 0 {cw_ch}
cw_chb chb 0 {cw_chb}
xir vdd 0 vdd vr kdist_out cw=97f i={iwr}
xic vdd 0 vdd ic_o kdist_out i={iwc}
cw_vr vr 0 {cw_vr}
cw_ic ic_o 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic_o vc dsch ch chb sibtick_rc
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
.ends

* the reference: I_C into VC for exactly 4 T (2 T to 6 T after 10 ns), steering switches open
.subckt fr vdd vc b8 b7 b6 b5 b4 b3 b2 b1 b0 tper=15.625n
vds dsch_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rds dsch_s dsch 300
cw_dsch dsch 0 {cw_dsch}
xir vdd 0 vdd vr kdist_out cw=97f i={iwr}
xic vdd 0 vdd ic_o kdist_out i={iwc}
cw_vr vr 0 {cw_vr}
cw_ic ic_o 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic_o vc dsch 0 vdd sibtick_rc
iq 0 vc pwl(0 0 {10n + 2*tper - 0.05n} 0 {10n + 2*tper + 0.05n} {iwc} {10n + 6*tper - 0.05n} {iwc} {10n + 6*tper + 0.05n} 0)
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
.ends

* codes, CODE[8] first: 178 = 0 1011 0010
.param tpw = 15.625n iwr = 40u iwc = 40u
xa  vdd en vca vra ica lo hi lo hi hi lo lo hi lo fe tper={tpw}
xr1 vdd vcr1 lo hi lo hi hi lo lo hi lo fr tper={tpw}
* the slope: the front end with its phases from sources at code 178 and at code 128 (0 1000 0000:
* C0 about 7% smaller, V_C ends about 7% higher), against their references
xp1 vdd vcp1 lo hi lo hi hi lo lo hi lo fs tper={tpw}
xb  vdd vcb lo hi lo lo lo lo lo lo lo fs tper={tpw}
xrb vdd vcrb lo hi lo lo lo lo lo lo lo fr tper={tpw}

.control
set num_threads=1
if $?tfull = 0
  set tfull = 27
end
* the currents of the bias run and CK64's period at which I_C for 4 T brings C(178) to I_R R0
if $?ir_full & $?ic_full & $?r0_full & $?c178_full
  let tpv = $c178_full*1e-15*$ir_full*$r0_full/(4*$ic_full)
  alterparam iwr = $ir_full
  alterparam iwc = $ic_full
else
  let tpv = 15.625e-9
end
set tpw_v = "$&tpv"
alterparam tpw = $tpw_v
reset
option temp = $tfull
save v(vca) v(vcr1) v(vcp1) v(vcb) v(vcrb)
let tstop = 10e-9 + 14*$tpw_v
tran 0.05n $&tstop 0 0.1n
let t = time
let nb = length(t)
let tp = $tpw_v
let j0 = mean(t lt (10e-9 + 1.75*tp))*nb
let j1 = mean(t lt (10e-9 + 6.5*tp))*nb
let r1 = v(vcr1)
let k0 = mean(t lt (10e-9 + 8.85*tp))*nb
let k1 = mean(t lt (10e-9 + 13.5*tp))*nb
let va = v(vca)
let win_ps = 1e12*4*tp*((va[k1] - va[k0])/(r1[j1] - r1[j0]) - 1)
let vca_end = va[k1]
let p1 = v(vcp1)
let vb = v(vcb)
let rb = v(vcrb)
let wp1_ps = 1e12*4*tp*((p1[j1] - p1[j0])/(r1[j1] - r1[j0]) - 1)
let wb_ps = 1e12*4*tp*((vb[j1] - vb[j0])/(rb[j1] - rb[j0]) - 1)
let vcp1_end = p1[j1]
let vcb_end = vb[j1]
echo "win $tfull $&win_ps $&wp1_ps $&wb_ps $&vcp1_end $&vcb_end" >> params.out
.endc
.end
