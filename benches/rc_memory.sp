* rc_memory: no memory of a bit cleared at high V_C (the ties of sibtick_c0)
*
* Two front ends on one phase generator (CK64 64 MHz through 1 kOhm): R runs at code 178 all
* along; T runs at code 242 (178 with bit 6 set) until mid-PHI_INT of frame 1, when bit 6's pin is
* cleared with V_C high (vc_clear_v), and at 178 after that. sibtick_c0 takes the code in at the
* next PHI_DSCH, whose start finds V_C still high: bit 6's switch opens while its plates hold the
* charge of V_C, and only the ties take it away. V_C at mid-PHI_INT of frames 2 to 4 is compared
* with R's: mem_tie_ppm, the largest |V_C/V_C(R) - 1| in ppm. (Before the code gate, a third copy
* with the ties held off showed 1809-3757 ppm; the ties can no longer be held off from the bench
* alone, since PHI_DSCH also opens the code gate.)
* Loads as in the loop: the core's estimated wire loads (spice/sibtick_wires.spice), I_R and I_C with
* the capacitance of sibtick_kdist's outputs (benches/kdist_out.spice), the integrator's switch
* gates and margin (50 fF a phase), CLK_OUT on a clkbuf_4 input and 20 fF.

.include ../spice/sibtick_wires.spice
.include kdist_out.spice

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_s en 1k
vck ck_s 0 pulse(0 {vdd} 10n 0.1n 0.1n 7.7125n 15.625n)
rck ck_s ck 1k
cw_ck64 ck 0 {cw_ck64}
xph vdd 0 ck en clk_out dsch xfer xferb ch chb int intb sibtick_phase
xbuf clk_out 0 0 vdd vdd clko sky130_fd_sc_hd__clkbuf_4
cl1 clk_out 0 20f
cl2 xfer 0 50f
cl3 xferb 0 50f
cl4 int 0 50f
cl5 intb 0 50f
cw_out clk_out 0 {cw_out}
cw_dsch dsch 0 {cw_dsch}
cw_ch ch 0 {cw_ch}
cw_chb chb 0 {cw_chb}
cw_int int 0 {cw_int}
cw_intb intb 0 {cw_intb}
cw_xfer xfer 0 {cw_xfer}
cw_xferb xferb 0 {cw_xferb}

rhi hi vdd 1k
rlo lo 0 1k
* bit 6 of T and N: set until 10 ns + 13.5 T (mid-PHI_INT of frame 1), then cleared
vb6 b6_s 0 pwl(0 {vdd} 220.9n {vdd} 221n 0)
rb6 b6_s b6 1k

.subckt fe vdd dsch dsch_c0 ch chb vc b8 b7 b6 b5 b4 b3 b2 b1 b0
xir vdd 0 vdd vr kdist_out cw=97f
xic vdd 0 vdd icn kdist_out
cw_vr vr 0 {cw_vr}
cw_ic icn 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr icn vc dsch ch chb sibtick_rc
xc0 vc 0 vdd dsch_c0 b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
.ends

* codes CODE[8] first: 178 = 0 1011 0010; 242 = 0 1111 0010 (bit 6, the third pin, from vb6)
xr vdd dsch dsch ch chb vcr lo hi lo hi hi lo lo hi lo fe
xt vdd dsch dsch ch chb vct lo hi b6 hi hi lo lo hi lo fe

.control
set num_threads=1
save v(vcr) v(vct)
tran 50p 600n
let t = time
let nb = length(t)
let tp = 15.625e-9
let ic = mean(t lt 220.9e-9)*nb
let vct = v(vct)
let vc_clear_v = vct[ic]
* frames 2 to 4: mid-PHI_INT at 10 ns + (8k + 5.5) T
let mt = 0
foreach k 2 3 4
  let ik = mean(t lt (10e-9 + (8*$k + 5.5)*tp))*nb
  let r = v(vcr)[ik]
  let mt = max(mt, abs(v(vct)[ik]/r - 1))
end
let mem_tie_ppm = 1e6*mt
print vc_clear_v mem_tie_ppm
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
