* rc_window: charge window, discharge residue and switch headroom of the front end
*
* The window that C0 sees is measured against a reference: a copy of the same rc and c0 whose VC
* takes an ideal current I_C for exactly 4 T (switches open), so that both carry the same VC-node
* capacitance and pedestal. win = 4 T * ((V_C - V0) / (V_C,ref - V0,ref) - 1), with V_C at the end
* of the charge and V0 after PHI_DSCH, before PHI_CH. I_R and I_C are exact 40 uA currents with the
* capacitance of sibtick_kdist's outputs (benches/kdist_out.spice: its cascodes and EN switches,
* ~94 fF at tt); every net between blocks carries the core's estimated wire load
* (spice/sibtick_wires.spice). In the loop V_C ends at V_R; here T is fixed, so the window is also
* taken at three codes (0, 178, 511: V_C at the end about 0.6, 0.45 and 0.3 V at tt) and
* interpolated to V_C = V_R (quadratic through the three): the IC node's capacitance (about 100 fF
* of kdist's cascodes) returns its charge only where V_C ends at the level of the dump node, so the
* window moves about -3 ps per mV of V_C at the end, and V_R lies 0.1 V from this bench's V_C(178)
* at ss_cold and ff_hot.
*
* Chain a is the front end as in the loop: CK64 (1 kOhm source, 100 ps edges, T = 15.625 ns) into
* sibtick_phase, whose phases drive sibtick_rc and sibtick_c0 at code 178, with the integrator's
* switch loads on the rest (50 fF a phase and the wire; the switch gates are 1-2 fF, the rest is
* margin kept from the first cut) and CLK_OUT on a clkbuf_4 input and 20 fF; its frame 2 is measured. Chains p0, p1, p2 (codes 0,
* 178, 511) take their phases from sources (100 ps edges through 300 Ohm) timed as sibtick_phase
* times them: PHI_CH from 2 T to 6 T, PHI_DSCH from 8 T to 9.5 T, after 10 ns.
* Figures: win_ps (chain a, with the phase logic), win_rc_lock_ps (the rc alone at V_C = V_R: the
* quadratic through chains p0, p1, p2 at V_R), win_lock_ps (the same plus what the phase logic
* adds at code 178, win_ps less p1's window: the window at lock, row rc_window),
* win_slope_ps_v (the window's change with V_C at the end, p0 to p2), w0_ps, w1_ps, w2_ps and
* vc0_end_v, vc1_end_v, vc2_end_v (chains p0, p1, p2), vc_end_v (chain a) and vr_v (V_R: 40 uA into
* R0).
* ped_uv: V_C of chain a after PHI_DSCH, before PHI_CH (discharge switch injection less its dummy).
* ic_max_v, ic_min_v: the range of IC over frame 2 of chain a (I_C's source needs 0 to 0.6 V; a
* break in the make-before-break steering would show as a jump).
* Residue: V_C at the end of PHI_DSCH as a fraction of V_C before it (ppm), at the largest C (p2,
* code 511: res511_ppm) and in the fastest frame (chain c, code 0, T = 8.33 ns: res0_ppm).
* Headroom, at the operating point, with the V_R of the plan at this temperature (0.45 V at 27 C,
* 0.53 V at -40 C, 0.36 V at 125 C) and I_C = I_R = that V_R over R0 (R0 from a copy): with VC
* held at V_R and I_C steered into it, ov_ch_mv, the steering switch's gate overdrive (Vgs - Vth),
* drop_ch_mv, V(IC) - V(VC), and ic_ch_v, V(IC); with I_C dumped, ic_dump_v, V(IC). ic_plan_v is
* the larger of the two: the IC node's top at lock, where I_C's cascoded source needs <= 0.6 V.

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
xir vdd 0 en vr kdist_out cw=97f
xic vdd 0 en ic_o kdist_out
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
xir vdd 0 vdd vr kdist_out cw=97f
xic vdd 0 vdd ic_o kdist_out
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
xir vdd 0 vdd vr kdist_out cw=97f
xic vdd 0 vdd ic_o kdist_out
cw_vr vr 0 {cw_vr}
cw_ic ic_o 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic_o vc dsch 0 vdd sibtick_rc
iq 0 vc pwl(0 0 {10n + 2*tper - 0.05n} 0 {10n + 2*tper + 0.05n} 40u {10n + 6*tper - 0.05n} 40u {10n + 6*tper + 0.05n} 0)
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
.ends

* codes, CODE[8] first: 178 = 0 1011 0010
xa  vdd en vca vra ica lo hi lo hi hi lo lo hi lo fe
xp0 vdd vcp0 lo lo lo lo lo lo lo lo lo fs
xp1 vdd vcp1 lo hi lo hi hi lo lo hi lo fs
xp2 vdd vcp2 hi hi hi hi hi hi hi hi hi fs
xr0 vdd vcr0 lo lo lo lo lo lo lo lo lo fr
xr1 vdd vcr1 lo hi lo hi hi lo lo hi lo fr
xr2 vdd vcr2 hi hi hi hi hi hi hi hi hi fr
xc  vdd vcc  lo lo lo lo lo lo lo lo lo fs tper=8.333n

* headroom copies: the plan's V_R at this temperature; I_C = that V_R over R0 (R0 measured on xr0)
bvc vco 0 v={0.45 - 1.082e-3*(temper-27) + 1.67e-6*(temper-27)*(temper-27)}
irr vdd vrr 40u
xrr vdd 0 vrr nr1 nr2 0 0 vdd sibtick_rc
rnr1 nr1 0 1meg
rnr2 nr2 0 1meg
iro vdd vro 40u
bico vdd ico i={40e-6*v(vco)/v(vrr)}
xov vdd 0 vro ico vco 0 vdd 0 sibtick_rc
ird vdd vrd 40u
bicd vdd icd i={40e-6*v(vco)/v(vrr)}
xod vdd 0 vrd icd vcd 0 0 vdd sibtick_rc
rvcd vcd 0 1meg

.control
set num_threads=1
op
let vth = @m.xov.xmch.msky130_fd_pr__nfet_01v8_lvt[vth]
let ov_ch_mv = 1e3*(v(vdd) - v(vco) - vth)
let drop_ch_mv = 1e3*(v(ico) - v(vco))
let ic_ch_v = v(ico)
let ic_dump_v = v(icd)
let ic_plan_v = max(ic_ch_v, ic_dump_v)
print ov_ch_mv drop_ch_mv ic_ch_v ic_dump_v ic_plan_v
save v(vca) v(vra) v(ica) v(vcp0) v(vcp1) v(vcp2) v(vcr0) v(vcr1) v(vcr2) v(vcc)
tran 50p 350n
let t = time
let nb = length(t)
let tp = 15.625e-9
* sources' frame: V0 at 1.75 T, end of charge at 6.5 T (after 10 ns)
let j0 = mean(t lt (10e-9 + 1.75*tp))*nb
let j1 = mean(t lt (10e-9 + 6.5*tp))*nb
let r0 = v(vcr0)
let r1 = v(vcr1)
let r2 = v(vcr2)
let p0 = v(vcp0)
let p1 = v(vcp1)
let p2 = v(vcp2)
let w0 = 1e12*4*tp*((p0[j1] - p0[j0])/(r0[j1] - r0[j0]) - 1)
let w1 = 1e12*4*tp*((p1[j1] - p1[j0])/(r1[j1] - r1[j0]) - 1)
let w2 = 1e12*4*tp*((p2[j1] - p2[j0])/(r2[j1] - r2[j0]) - 1)
let win_slope_ps_v = (w2 - w0)/(p2[j1] - p0[j1])
* chain a: CK64 rises at 10 ns + n T and the edge n enters s = (n+1) mod 8, so frame 2 runs from
* 15 T: PHI_DSCH to 16.5 T, PHI_CH 17 T to 21 T, PHI_INT to 22.5 T. V0 at 16.85 T, end at 21.5 T.
let k0 = mean(t lt (10e-9 + 16.85*tp))*nb
let k1 = mean(t lt (10e-9 + 21.5*tp))*nb
let ka = mean(t lt (10e-9 + 15*tp))*nb
let va = v(vca)
let vrn = v(vra)
let vr_v = vrn[k1]
let vc_end_v = va[k1]
let win_ps = 1e12*4*tp*((va[k1] - va[k0])/(r1[j1] - r1[j0]) - 1)
* the rc alone at V_C = V_R: quadratic (Lagrange) through the three codes' windows
let x0 = p0[j1]
let x1 = p1[j1]
let x2 = p2[j1]
let la0 = (vr_v - x1)*(vr_v - x2)/((x0 - x1)*(x0 - x2))
let la1 = (vr_v - x0)*(vr_v - x2)/((x1 - x0)*(x1 - x2))
let la2 = (vr_v - x0)*(vr_v - x1)/((x2 - x0)*(x2 - x1))
let win_rc_lock_ps = w0*la0 + w1*la1 + w2*la2
let win_lock_ps = win_rc_lock_ps + (win_ps - w1)
let w0_ps = w0
let w1_ps = w1
let w2_ps = w2
let vc0_end_v = x0
let vc1_end_v = x1
let vc2_end_v = x2
let ped_uv = 1e6*va[k0]
let icw = v(ica)[ka,k1]
let ic_max_v = vecmax(icw)
let ic_min_v = vecmin(icw)
* residue: V_C as PHI_DSCH ends (9.45 T, before its falling edge at 9.5 T) against V_C before it (7 T)
let res511_ppm = 1e6*abs(p2[mean(t lt (10e-9 + 9.45*tp))*nb]/p2[mean(t lt (10e-9 + 7*tp))*nb])
let tq = 8.333e-9
let pc = v(vcc)
let res0_ppm = 1e6*abs(pc[mean(t lt (10e-9 + 9.45*tq))*nb]/pc[mean(t lt (10e-9 + 7*tq))*nb])
print win_ps win_lock_ps win_rc_lock_ps win_slope_ps_v w0_ps w1_ps w2_ps vc0_end_v vc1_end_v vc2_end_v vc_end_v vr_v ped_uv ic_max_v ic_min_v res511_ppm res0_ppm
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
