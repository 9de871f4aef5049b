* params_int - part of the parameter deck (benches/params.sp): the integrator's charge share eta,
* C_S/C_INT and the preset
*
* The circuit and method of benches/int_xfer.sp, shortened to one run of 10 frames (int_xfer: three
* CK64 rates, 18 frames each) at the temperature tfull (the corner's own, set by
* scripts/params.tcl), CK64's period that of the window run (benches/params_win.sp: the corner's
* lock at code 178), the phases from sources instead of sibtick_phase on transistors, and the VCO
* replaced by its input device (the VCTRL load is the V-to-I's):
* d = 0 up to frame 5, d = 20 mV from frame 6. eta: the VCTRL step per volt of V_C - V_R at the
* end of INT, from the VCTRL drift per frame with d = 0 (frames 3-5) and d = 20 mV (frames 7-9),
* against C_S/C_INT (bench copies of the two MIMs, .ac); vpre_v: VCTRL at 400 ns (300 ns after
* EN, before any error is moved), int_xfer's vctrl_pre_v. Steps of at most 0.25 ns (int_xfer:
* 0.05 ns). At tt, 27 C, 64 MHz: eta 0.9308 and preset 0.8986 V here, 0.9306 and 0.8984 V from
* int_xfer's circuit (sibtick_phase on transistors, VCO in place) at 0.05 ns steps. Its lock-point
* offset moved by 0.45 mV with steps of 0.25 ns, so the offset is not taken from a transfer run
* (benches/params_intdc.sp).
* Appends
*   int TFULL cs_over_ci eta vpre_v
* to params.out in the run folder.
.param tck = 15.625n
.param tsw = {180n + 47.5*tck}
* Nets between blocks carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
btc tc 0 v = temper
ven en0 0 pwl(0 0 100n 0 100.1n {vdd})
ren en0 en 1k
* the phases from sources (100 ps edges through 300 Ohm) timed as sibtick_phase times them: frame n
* starts at fs + 8 n T, fs = 180 ns - T/2 (int_xfer's first CK64 edge); PHI_XFER from the frame's
* start to 1.5 T (high from t = 0 until the first frame, as the phase logic's state 0), PHI_CH from
* 2 T to 6 T, PHI_INT from 6 T to 7.5 T
.param fs = {180n - 0.5*tck}
vxf phx_s 0 pulse({vdd} 0 {fs + 1.5*tck} 0.1n 0.1n {6.5*tck - 0.1n} {8*tck})
vxfb phxb_s 0 pulse(0 {vdd} {fs + 1.5*tck} 0.1n 0.1n {6.5*tck - 0.1n} {8*tck})
vin phi_s 0 pulse(0 {vdd} {fs + 6*tck} 0.1n 0.1n {1.5*tck - 0.1n} {8*tck})
vinb phib_s 0 pulse({vdd} 0 {fs + 6*tck} 0.1n 0.1n {1.5*tck - 0.1n} {8*tck})
vch phch_s 0 pulse(0 {vdd} {fs + 2*tck} 0.1n 0.1n {4*tck - 0.1n} {8*tck})
rxf phx_s phx 300
rxfb phxb_s phxb 300
rin phi_s phi 300
rinb phib_s phib 300
rch phch_s phch 300
cw_int phi 0 {cw_int}
cw_intb phib 0 {cw_intb}
cw_xfer phx 0 {cw_xfer}
cw_xferb phxb 0 {cw_xferb}
* V_R follows VBE; off while EN is low, up over 20 ns after EN; R0 and its wire load
bvr vrs 0 v = (0.45 - 1.05e-3*(temper - 27))*min(max((time - 100n)/20n, 0), 1)
xr0 vr vrs 0 sky130_fd_pr__res_high_po w=1.41 l=48
cw_vr vr 0 {cw_vr}
* VC: C0 and its wire load, set to V_R + d during PHI_CH by an ideal bench switch
bvc vcs 0 v = v(vrs) + (time > tsw ? 20m : 0)
sch vcs vc phch 0 swch
.model swch sw vt={vdd/2} vh=0.1 ron=50 roff=1e13
xc0 vc 0 sky130_fd_pr__cap_mim_m3_1 w=53 l=53
cw_vc vc 0 {cw_vc}
* IB_INT and IB_V2I from kdist: off while EN is low
bib1 vdd ibint i = 2u*min(max((time - 100n)/20n, 0), 1)
rob1 vdd ibint 50meg
bib2 vdd ibv2i i = 2u*min(max((time - 100n)/20n, 0), 1)
rob2 vdd ibv2i 50meg
xdut vdd 0 en vr vc phi phib phx phxb ibint vctrl sibtick_int
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
* the VCO's input device alone (sibtick_vco's XMPD, lvt 20/1 diode): the ring is not simulated
xmpd ivco ivco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.0145 nrs=0.0145
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}
* bench copies of C_S and C_INT
vcs1 cs1 0 dc 0 ac 1
xcs1 cs1 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
vci1 ci1 0 dc 0 ac 1
xci1 ci1 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.control
set num_threads=1
if $?tfull = 0
  set tfull = 27
end
save vctrl vr vc tc vdd i(vcs1) i(vci1)
option temp = $tfull
ac lin 1 1meg 1meg
let rcs = imag(i(vcs1))/imag(i(vci1))
let cs_over_ci = rcs
set csci = "$&cs_over_ci"
* CK64's period: the window run's (benches/params_win.sp, the lock's), else 15.625 ns
if $?tpw_v
  let tkv = $tpw_v
else
  let tkv = 15.625e-9
end
set tck_v = "$&tkv"
alterparam tck = $tck_v
reset
option temp = $tfull
let tstop = 180e-9 + 10*8*tkv
tran 0.1n $&tstop 0 0.25n
let tkv = $tck_v
let f = 8*tkv
let fs = 180e-9 - 0.5*tkv
let ta = fs + 3*f + 5.5*tkv
let tb = fs + 5*f + 5.5*tkv
let tc2 = fs + 7*f + 5.5*tkv
let td = fs + 9*f + 5.5*tkv
let te0 = fs + 5*f + 7.5*tkv - 0.2e-9
let te1 = fs + 8*f + 7.5*tkv - 0.2e-9
meas tran va find v(vctrl) at=$&ta
meas tran vb find v(vctrl) at=$&tb
meas tran vc2 find v(vctrl) at=$&tc2
meas tran vd find v(vctrl) at=$&td
let e = v(vc) - v(vr)
meas tran e0 find e at=$&te0
meas tran e1 find e at=$&te1
meas tran vpre find v(vctrl) at=400e-9
let d0 = (vb - va)/2
let d1 = (vd - vc2)/2
let k = (d1 - d0)/(e1 - e0)
let eta = k/$csci
echo "int $tfull $csci $&eta $&vpre" >> params.out
.endc
.end
