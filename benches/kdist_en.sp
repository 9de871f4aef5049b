* kdist_en: sibtick_kdist's outputs after EN rises (100 ps edge through 1 kOhm at 1 us), with
* sibtick_gen running from supply-up, and the front end behind them as in the loop: I_R into R0 of
* sibtick_rc, I_C into its steering, which sibtick_phase drives (CK64 from a 1 kOhm source with
* 100 ps edges at 64 MHz, its first rising edge 80 ns after EN, as the ring's first edge comes
* 45-134 ns after EN), C0 (sibtick_c0 at code 178) on VC, and the core's wire loads. IB_INT and
* IB_V2I go into NMOS diodes 4/4. Typical TC codes (TC1 = 16, TC2 = 4).
* While EN is low the phase logic holds PHI_CH low and PHI_CHB high, so from EN's rise I_C finds
* its dump path; with both low (the first cut) it charged IC to 0.97 V at ss_cold before the first
* PHI_CHB edge (the design review, DR13).
* I_C reaches IC through a 0 V probe; IC swings between the dump level and V_C every frame, and its
* ~100 fF (kdist's cascodes) takes and returns charge with it, so I_C is taken as its average over
* the last frame (8 CK64 periods, the steering's period: the capacitive charge cancels), I_R too.
* settle_ns: from EN at 50% to the last time the frame average of I_C/I_R leaves +-0.05% of its
* value at 3 us, less one frame (the average lags it by a frame).
* ic_max_v: the highest IC voltage from EN to 3 us (I_C's cascoded source needs <= 0.6 V);
* ic_max_en_v: the same over the 80 ns from EN to the first CK64 edge.
* dvbp_mv, dvbt_mv: the largest excursion of VBP and VBT after EN from their values at 3 us.
* ib_int_ua, ib_v2i_ua, ir_end_ua, ic_end_ua: outputs at 3 us (I_C averaged over the last frame).
* ir_off_na: I_R while EN is low. idd_standby_ua, idd_on_ua: supply current of generator and kdist,
* EN low (0.9 us) and high (3 us).

.include ../spice/sibtick_wires.spice

.param tck = 15.625n
Vdd vdd 0 {vdd}
Vgk vdd vddk 0
Ven en_s 0 pwl(0 0 1u 0 1.0001u {vdd})
Vhalf half 0 {vdd/2}
Ren en_s en 1k
Rt22 vdd tc2_2 1k
Rt21 0 tc2_1 1k
Rt20 0 tc2_0 1k
Rt14 vdd tc1_4 1k
Rt13 0 tc1_3 1k
Rt12 0 tc1_2 1k
Rt11 0 tc1_1 1k
Rt10 0 tc1_0 1k
xgen vddk 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen
xdut vddk 0 en vbp vbt vcas tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 ir ic ibi ibv sibtick_kdist
* the front end
vir ir vr 0
vic ic icr 0
cw_vr vr 0 {cw_vr}
cw_ic ic 0 {cw_ic}
cw_vc vc 0 {cw_vc}
vck ck_s 0 pulse(0 {vdd} {1u + 80n} 0.1n 0.1n {tck/2 - 0.1n} {tck})
rck ck_s ck 1k
cw_ck64 ck 0 {cw_ck64}
xph vdd 0 ck en clk_out dsch xfer xferb ch chb int intb sibtick_phase
cw_dsch dsch 0 {cw_dsch}
cw_ch ch 0 {cw_ch}
cw_chb chb 0 {cw_chb}
cw_int int 0 {cw_int}
cw_intb intb 0 {cw_intb}
cw_xfer xfer 0 {cw_xfer}
cw_xferb xferb 0 {cw_xferb}
cw_out clk_out 0 {cw_out}
xbuf clk_out 0 0 vdd vdd clko sky130_fd_sc_hd__clkbuf_4
cl0 clk_out 0 20f
* the integrator's switch gates and margin, as in the front end's benches
cl2 xfer 0 50f
cl3 xferb 0 50f
cl4 int 0 50f
cl5 intb 0 50f
xrc vdd 0 vr icr vc dsch ch chb sibtick_rc
* code 178 = 0 1011 0010, through 1 kOhm
rlo lo 0 1k
rhi hi vdd 1k
xc0 vc 0 vdd dsch lo hi lo hi hi lo lo hi lo sibtick_c0
* bias outputs
vbi ibi ibin 0
xni ibin ibin 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vbv ibv ibvn 0
xnv ibvn ibvn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
set num_threads=1
option numdgt=9
save i(vir) i(vic) i(vbi) i(vbv) v(vbp) v(vbt) v(en) v(half) v(ic) i(vgk)
* Gear integration: the trapezoidal rule rings on the probe currents of the ideal sources
option method=gear
tran 0.1n 3u 0.8u 0.1n
let qc = integ(i(vic))
let qr = integ(i(vir))
let iddw = i(vgk)
let vicw = v(ic)
let vbpw = v(vbp)
let vbtw = v(vbt)
let enw = v(en)
let irw = i(vir)
let ibw = i(vbi)
let ivw = i(vbv)
* on a uniform 0.1 ns grid, a frame (8 CK64 periods) is 1250 points
linearize qc qr iddw vicw vbpw vbtw enw irw ibw ivw
let t = time
let n = length(t)
let nf = 1250
let tf = 8*15.625e-9
let ken = mean(enw lt 0.5*enw[n-1])*n
let t_en = t[ken]
* frame averages: I_C/I_R over the frame that ends at each point after the first frame from EN
let ratio = (qc[ken+nf,n-1] - qc[ken,n-1-nf])/(qr[ken+nf,n-1] - qr[ken,n-1-nf])
let tr = t[ken+nf,n-1]
let m = length(ratio)
let err = abs(ratio/ratio[m-1] - 1)
let jl = 0
let j = 0
while j < m
  if err[j] > 5e-4
    let jl = j
  end
  let j = j + 1
end
let settle_ns = (tr[jl] - tf - t_en)*1e9
if settle_ns < 0
  let settle_ns = 0
end
let kck = mean(t lt (1u + 80n))*n
let ic_max_v = vecmax(vicw[ken,n-1])
let ic_max_en_v = vecmax(vicw[ken,kck])
let dvbp_mv = 1e3*vecmax(abs(vbpw[ken,n-1] - vbpw[n-1]))
let dvbt_mv = 1e3*vecmax(abs(vbtw[ken,n-1] - vbtw[n-1]))
let ic_end_ua = 1e6*(qc[n-1] - qc[n-1-nf])/tf
let ir_end_ua = 1e6*(qr[n-1] - qr[n-1-nf])/tf
let ib_int_ua = 1e6*ibw[n-1]
let ib_v2i_ua = 1e6*ivw[n-1]
let kst = mean(t lt 0.9e-6)*n
let ir_off_na = 1e9*irw[kst]
let idd_standby_ua = 1e6*iddw[kst]
let idd_on_ua = 1e6*iddw[n-1]
print settle_ns ic_max_v ic_max_en_v dvbp_mv dvbt_mv ib_int_ua ib_v2i_ua ir_end_ua ic_end_ua ir_off_na idd_standby_ua idd_on_ua
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
