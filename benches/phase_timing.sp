* phase_timing: the phase logic's edges on transistors, with the loop's loads
*
* CK64 from a 1 kOhm source with 100 ps edges into sibtick_phase; PHI_DSCH, PHI_CH and PHI_CHB
* drive sibtick_rc and sibtick_c0, the other phases 50 fF each (the integrator's switches, 1-2 fF
* of gate charge a phase, with the margin kept from the first cut), CLK_OUT a
* sky130_fd_sc_hd__clkbuf_4 input and 20 fF; every net between blocks also carries the core's
* estimated wire load (spice/sibtick_wires.spice), and I_R and I_C come with the capacitance of
* sibtick_kdist's outputs (benches/kdist_out.spice). Two copies: CK64 at 64 MHz
* (T = 15.625 ns) and at 125 MHz (T = 8 ns, the top of the loop's range). A third copy takes CK64
* at 125 MHz with 0.5 ns edges (the VCO's output inverter gives 0.3 ns in the loop), its rc and c0
* inputs as capacitors (40 fF on PHI_DSCH, 3 fF on PHI_CH and PHI_CHB: charge over a full swing in
* a scratch run of the two cells, 37-41 fF and 2.9-3.4 fF over the corners) beside the wires: the latches
* of the phase logic must keep their order on a slow clock edge. In frame 2 (CK64 rises at 10 ns + n T, the
* edge n enters s = (n+1) mod 8) every time is taken at VDD/2: ch_t, the width of PHI_CH in T (4),
* ch_err_ps its excess over 4 T; chb_ps, the width of the low PHI_CHB less 4 T; dsch_t and int_t,
* the widths of PHI_DSCH and PHI_INT in T (1.5); gap_ch_t, from PHI_DSCH falling to PHI_CH rising,
* gap_dsch_t from PHI_INT falling to PHI_DSCH rising (0.5 T each); clk_duty_pct of CLK_OUT;
* win_ps, the charge window that the steering latch of sibtick_rc times: from PHI_CH rising to
* PHI_CHB rising (at VDD/2), less 4 T; cross_v, the voltage at which PHI_CH falling meets PHI_CHB rising (interpolated between the
* samples around the crossing). glitches: crossings of 20% and 80% of VDD by all outputs in frames
* 1 and 2, less those of clean edges (0 when no output glitches). Each figure has the suffix _64,
* _125 or _125s (the copy with slow edges), the CK64 frequency in MHz.

.include ../spice/sibtick_wires.spice
.include kdist_out.spice

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_s en 1k
rlo lo 0 1k
rhi hi vdd 1k

.subckt ph vdd en lo hi clk_out dsch xfer xferb ch chb int intb tper=15.625n
vck ck_s 0 pulse(0 {vdd} 10n 0.1n 0.1n {tper/2 - 0.1n} {tper})
rck ck_s ck 1k
xph vdd 0 ck en clk_out dsch xfer xferb ch chb int intb sibtick_phase
xbuf clk_out 0 0 vdd vdd clko sky130_fd_sc_hd__clkbuf_4
cl0 clk_out 0 20f
cl1 xfer 0 50f
cl2 xferb 0 50f
cl3 int 0 50f
cl4 intb 0 50f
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
xic vdd 0 en icn kdist_out
cw_vr vr 0 {cw_vr}
cw_ic icn 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr icn vc dsch ch chb sibtick_rc
xc0 vc 0 vdd dsch lo hi lo hi hi lo lo hi lo sibtick_c0
.ends

* the phase logic alone, CK64 with slow edges, lumped loads
.subckt pl vdd en clk_out dsch xfer xferb ch chb int intb tper=8n tedge=0.5n
vck ck_s 0 pulse(0 {vdd} 10n {tedge} {tedge} {tper/2 - tedge} {tper})
rck ck_s ck 1k
xph vdd 0 ck en clk_out dsch xfer xferb ch chb int intb sibtick_phase
xbuf clk_out 0 0 vdd vdd clko sky130_fd_sc_hd__clkbuf_4
cl0 clk_out 0 20f
cl1 xfer 0 50f
cl2 xferb 0 50f
cl3 int 0 50f
cl4 intb 0 50f
cl5 dsch 0 40f
cl6 ch 0 3f
cl7 chb 0 3f
cw_ck64 ck 0 {cw_ck64}
cw_out clk_out 0 {cw_out}
cw_dsch dsch 0 {cw_dsch}
cw_ch ch 0 {cw_ch}
cw_chb chb 0 {cw_chb}
cw_int int 0 {cw_int}
cw_intb intb 0 {cw_intb}
cw_xfer xfer 0 {cw_xfer}
cw_xferb xferb 0 {cw_xferb}
.ends

x64  vdd en lo hi clk64 dsch64 xfer64 xferb64 ch64 chb64 int64 intb64 ph tper=15.625n
x125 vdd en lo hi clk125 dsch125 xfer125 xferb125 ch125 chb125 int125 intb125 ph tper=8n
x125s vdd en clk125s dsch125s xfer125s xferb125s ch125s chb125s int125s intb125s pl

.control
set num_threads=1
save v(vdd) v(clk64) v(dsch64) v(xfer64) v(xferb64) v(ch64) v(chb64) v(int64) v(intb64)
save v(clk125) v(dsch125) v(xfer125) v(xferb125) v(ch125) v(chb125) v(int125) v(intb125)
save v(clk125s) v(dsch125s) v(xfer125s) v(xferb125s) v(ch125s) v(chb125s) v(int125s) v(intb125s)
tran 20p 375n
let t = time
let nb = length(t)
let hv = v(vdd)
let h = hv[0]/2
* the edges of frame 2 that are timed: signal, and time in T after 10 ns (CK64 edge n at n T)
set sigs = ( dsch dsch ch ch chb chb int int int clk clk clk )
let tes = vector(12)
let tes[0] = 15
let tes[1] = 16.5
let tes[2] = 17
let tes[3] = 21
let tes[4] = 17
let tes[5] = 21
let tes[6] = 14.5
let tes[7] = 21
let tes[8] = 22.5
let tes[9] = 16
let tes[10] = 17
let tes[11] = 18
foreach f 64 125 125s
  if $f = 64
    let tp = 15.625e-9
  else
    let tp = 8e-9
  end
  * glitches: crossings of 20% and 80% of VDD over frames 1 and 2 (7 T to 23 T), against clean
  * edges (CLK_OUT 16, each phase 4)
  let ia = mean(t lt (10e-9 + 7*tp))*nb
  let ib = mean(t lt (10e-9 + 23*tp))*nb
  let ng = 0
  foreach sig clk dsch xfer xferb ch chb int intb
    let vw = v($sig$f)[ia,ib]
    let nn = length(vw)
    let n20 = vw gt 0.4*h
    let n80 = vw gt 1.6*h
    let c20 = mean(abs(n20[1,nn-1] - n20[0,nn-2]))*(nn-1)
    let c80 = mean(abs(n80[1,nn-1] - n80[0,nn-2]))*(nn-1)
    let ng = ng + abs(c20 - 4) + abs(c80 - 4)
  end
  * CLK_OUT has 16 edges, not 4: take back what the loop counted for it
  let vw = v(clk$f)[ia,ib]
  let nn = length(vw)
  let n20 = vw gt 0.4*h
  let n80 = vw gt 1.6*h
  let c20 = mean(abs(n20[1,nn-1] - n20[0,nn-2]))*(nn-1)
  let c80 = mean(abs(n80[1,nn-1] - n80[0,nn-2]))*(nn-1)
  let ng = ng - abs(c20 - 4) - abs(c80 - 4) + abs(c20 - 16) + abs(c80 - 16)
  let glitches_$f = ng
  * edge times at VDD/2: each edge is alone within +-T/4 of its clock edge, so the crossing
  * follows the samples on its side of VDD/2 (interpolated)
  let tc = vector(12)
  foreach e 1 2 3 4 5 6 7 8 9 10 11 12
    let te = tes[$e - 1]
    let j1 = mean(t lt (10e-9 + (te - 0.25)*tp))*nb
    let j2 = mean(t lt (10e-9 + (te + 0.25)*tp))*nb
    let vw = v($sigs[$e]$f)[j1,j2]
    if vw[0] lt h
      let k = j1 + mean(vw lt h)*length(vw)
    else
      let k = j1 + mean(vw gt h)*length(vw)
    end
    let va = v($sigs[$e]$f)[k-1]
    let vb = v($sigs[$e]$f)[k]
    let tc[$e - 1] = t[k-1] + (h - va)*(t[k] - t[k-1])/(vb - va)
  end
  let ch_t_$f = (tc[3] - tc[2])/tp
  let ch_err_ps_$f = 1e12*(tc[3] - tc[2] - 4*tp)
  let chb_ps_$f = 1e12*(tc[5] - tc[4] - 4*tp)
  let win_ps_$f = 1e12*(tc[5] - tc[2] - 4*tp)
  let dsch_t_$f = (tc[1] - tc[0])/tp
  let int_t_$f = (tc[8] - tc[7])/tp
  let gap_ch_t_$f = (tc[2] - tc[1])/tp
  let gap_dsch_t_$f = (tc[0] - tc[6])/tp
  let clk_duty_pct_$f = 100*(tc[10] - tc[9])/(tc[11] - tc[9])
  * PHI_CH falling meets PHI_CHB rising: the sample where their difference changes sign
  let m1 = mean(t lt (10e-9 + 20.75*tp))*nb
  let m2 = mean(t lt (10e-9 + 21.25*tp))*nb
  let dd = v(ch$f)[m1,m2] - v(chb$f)[m1,m2]
  let km = m1 + mean(dd gt 0)*length(dd)
  let da = v(ch$f)[km-1] - v(chb$f)[km-1]
  let db = v(ch$f)[km] - v(chb$f)[km]
  let cross_v_$f = v(ch$f)[km-1] + (v(ch$f)[km] - v(ch$f)[km-1])*da/(da - db)
end
print ch_t_64 ch_err_ps_64 chb_ps_64 win_ps_64 dsch_t_64 int_t_64 gap_ch_t_64 gap_dsch_t_64 clk_duty_pct_64 cross_v_64 glitches_64
print ch_t_125 ch_err_ps_125 chb_ps_125 win_ps_125 dsch_t_125 int_t_125 gap_ch_t_125 gap_dsch_t_125 clk_duty_pct_125 cross_v_125 glitches_125
print ch_t_125s ch_err_ps_125s chb_ps_125s win_ps_125s dsch_t_125s int_t_125s gap_ch_t_125s gap_dsch_t_125s clk_duty_pct_125s cross_v_125s glitches_125s
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
