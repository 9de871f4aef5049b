* jitter: an estimate of CLK_OUT's period jitter from .noise: the noise of the currents that set
* the ring's delay
*
* Why an estimate. ngspice has no periodic noise analysis and its devices are silent in transient,
* so a running ring's jitter cannot be simulated. What .noise reaches is the small-signal noise of
* the bias path at the lock point: the V-to-I (sibtick_v2i: its NMOS, its res_high_po
* degeneration, its floor source and EN cascode) into the ring's input diode, and the tail devices
* that mirror it into each of the four stages. The ring's delay is set by that tail current
* (current-starved stages: a stage delay is C dV / I_tail), so a relative noise of the tail
* current averaged over one period is the same relative noise of that period.
*
* Method. VCTRL is held at the typical code's lock level (vctrl, from vco_tune at the corner); the
* V-to-I drives bench copies of the ring's input diode (XMPD, lvt 20/1) and of two of its tail
* devices (XMS1, XMS2, lvt 20/1, as sibtick_vco draws them), whose drains sit at a level near the
* running ring's tail node (vt). Two noiseless behavioural outputs read the tail currents' sum and
* difference (1 V per uA). The part common to all four stages (V-to-I and diode) and the part of
* one tail alone follow from the two spectra: S_own = S_diff / 2, S_common = (S_sum - S_diff) / 4.
* A CLK_OUT period T (2 CK64 periods = 16 stage delays, 4 of them in each stage) averages the
* current noise with the weight sinc^2(pi f T), so
*   var_c = integral of S_common(f) sinc^2(pi f T) df, var_o the same of S_own;
*   sigma_T / T = sqrt(var_c + var_o / 4) / I_tail      (each stage carries a quarter of T)
* from 1 kHz to 10 GHz. Figures: itail_ua, in_common_pa, in_own_pa (noise densities at 1 MHz,
* pA/sqrt(Hz)), jit_bias_ppm (sigma_T / T), jit_bias_ps (sigma_T at 32 MHz).
* Not included: the noise of the switching devices while a stage switches (no small-signal
* analysis reaches a running ring), the integrator's noise on VCTRL (sampled once a frame, held on
* C_INT), and the bias line IB_V2I's own noise (an ideal 2 uA with 50 MOhm, as in vco_tune): this
* is the bias path's share, a lower bound on the period jitter (design notes, "Jitter estimate").

.param vctrl = 0.845
.param vt = {vdd - 0.6}

.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vct vctrl 0 {vctrl} ac 0
iv2i vdd ibv2i 2u
rov2i vdd ibv2i 50meg
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
cw_ivco ivco 0 {cw_ivco}
* bench copies of sibtick_vco's input diode and two of its stage tails (lvt 20/1 each)
xmpd ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xms1 t1 ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xms2 t2 ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
vs1 t1 tq {vt}
vs2 t2 tq2 {vt}
rq1 tq 0 1m
rq2 tq2 0 1m
* noiseless readouts, 1 V per uA: the sum and the difference of the two tails
bsum osum 0 v = 1e6*(i(vs1) + i(vs2))
bdif odif 0 v = 1e6*(i(vs1) - i(vs2))

.control
set num_threads=1
option numdgt=9
op
let ivs = i(vs1)*1e6
set itail = $&ivs
* the two spectra: noise1 (sum) and noise3 (difference); noise2 and noise4 hold their totals
noise v(osum) vct dec 20 1k 10g
noise v(odif) vct dec 20 1k 10g
setplot const
* T: one CLK_OUT period at 32 MHz
let t = 31.25e-9
let f = noise1.frequency
let ssum = (noise1.onoise_spectrum*1e-6)^2
let sdif = (noise3.onoise_spectrum*1e-6)^2
let sc = (ssum - sdif)/4
let so = sdif/2
let fx = pi*f*t
let w = (sin(fx)/fx)^2
let wc = sc*w
let wo = so*w
* trapezoids over the log-spaced points
let varc = 0
let varo = 0
let n = length(f)
let k = 1
while k < n
  let df = f[k] - f[k-1]
  let varc = varc + 0.5*df*(wc[k] + wc[k-1])
  let varo = varo + 0.5*df*(wo[k] + wo[k-1])
  let k = k + 1
end
let itail_ua = $itail
let rel = sqrt(varc + varo/4)/(itail_ua*1e-6)
let jit_bias_ppm = rel*1e6
let jit_bias_ps = rel*t*1e12
* densities at 1 MHz (point 60 of 20 a decade from 1 kHz)
let in_common_pa = sqrt(sc[60])*1e12
let in_own_pa = sqrt(so[60])*1e12
let f_at = f[60]
print itail_ua in_common_pa in_own_pa f_at jit_bias_ppm jit_bias_ps
.endc
.end
