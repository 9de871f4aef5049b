int_xfer: integrator preset, transfer settling at CK64 = 125 MHz, and offset at the lock point
* EN rises at 100 ns (100 ps edge, 1 kOhm); kdist's IB_INT and V_R come up over 20 ns after it.
* The phases come from 1 kOhm sources with 100 ps edges at CK64 = 125 MHz (T = 8 ns, frame 64 ns):
* XFER high for 1.5 T from the frame start, INT high for 1.5 T from 6 T. VC is held by a source
* (1 kOhm) at V_R for frames 0-9, then at V_R + 20 mV. VCTRL drives the V-to-I and the VCO.
*   vctrl_pre_v, f_start_mhz, start_err_pct: VCTRL and the VCO from 400 ns (300 ns after EN, the
*     OTA settled, no error yet), against the typical code's lock
*     (50, 64, 86 MHz at -40, 27, 125 C, quadratic in T)
*   vos_mv: lock-point offset, the V_C - V_R at which VCTRL stands still, from the VCTRL drift
*     over frames 3-9 with VC = V_R:  dVCTRL/frame = (C_S/C_INT)*(V_C - V_R - vos)
*   xfer_eff: VCTRL step per frame over frames 11-14 against (C_S/C_INT)*20 mV (drift removed)
*   residue_pct: |VINV - V_R| at the end of XFER against its largest value in that XFER (frame 12)
*   C_S/C_INT from bench copies of the two kit MIMs.
vdd vdd 0 {vdd}
btc tc 0 v = temper
ven en0 0 pwl(0 0 100n 0 100.1n {vdd})
ren en0 en 1k
* V_R follows VBE; off while EN is low, up over 20 ns after EN
bvr vrs 0 v = (0.45 - 1.05e-3*(temper - 27))*min(max((time - 100n)/20n, 0), 1)
xr0 vr vrs 0 sky130_fd_pr__res_high_po w=1.41 l=48
bvc vcs 0 v = v(vrs) + (time > 740n ? 20m : 0)
rvc vcs vc 1k
* IB_INT and IB_V2I from kdist: off while EN is low
bib1 vdd ibint i = 2u*min(max((time - 100n)/20n, 0), 1)
rob1 vdd ibint 50meg
bib2 vdd ibv2i i = 2u*min(max((time - 100n)/20n, 0), 1)
rob2 vdd ibv2i 50meg
* phases: frames start at 100 ns
vxf xf0 0 pulse(0 {vdd} 100n 100p 100p 11.9n 64n)
rxf xf0 phx 1k
vxfb xfb0 0 pulse({vdd} 0 100n 100p 100p 11.9n 64n)
rxfb xfb0 phxb 1k
vin in0 0 pulse(0 {vdd} 148n 100p 100p 11.9n 64n)
rin in0 phi 1k
vinb inb0 0 pulse({vdd} 0 148n 100p 100p 11.9n 64n)
rinb inb0 phib 1k
cphl phx 0 20f
cphlb phxb 0 20f
cpil phi 0 20f
cpilb phib 0 20f
xdut vdd 0 en vr vc phi phib phx phxb ibint vctrl sibtick_int
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
xvco vdd 0 en ivco ck sibtick_vco
cck ck 0 30f
* bench copies of C_S and C_INT
vcs1 cs1 0 dc 0 ac 1
xcs1 cs1 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
vci1 ci1 0 dc 0 ac 1
xci1 ci1 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
.control
save vctrl vr xdut.vinv ck tc vdd i(vcs1) i(vci1)
ac lin 1 1meg 1meg
let ratio = imag(i(vcs1))/imag(i(vci1))
let rcs = ratio
set pa = $curplot
tran 0.05n 1.1u 0 0.05n
let tcel = v(tc)[0]
let ftyp = 58.2565281e6 + 0.210179160e6*tcel + 9.41489214e1*tcel^2
let vh = v(vdd)[0]/2
meas tran ta when v(ck)=vh td=400n rise=1
meas tran tb when v(ck)=vh td=400n rise=5
let f_start_mhz = 4/(tb - ta)/1e6
let start_err_pct = 100*(4/(tb - ta)/ftyp - 1)
* VCTRL at the end of INT of frame k: 100n + 64n*k + 60n
meas tran v3 find v(vctrl) at=352n
meas tran v9 find v(vctrl) at=736n
meas tran v10 find v(vctrl) at=800n
meas tran v14 find v(vctrl) at=1056n
let drift = (v9 - v3)/6
let vos_mv = -1000*drift/{$pa}.rcs
let xfer_eff = ((v14 - v10)/4 - drift)/({$pa}.rcs*20m)
let vdiff = v(xdut.vinv) - v(vr)
meas tran dmax max vdiff from=868n to=879.8n
meas tran dmin min vdiff from=868n to=879.8n
meas tran dend find vdiff at=879.8n
let residue_pct = 100*abs(dend)/max(abs(dmax), abs(dmin))
meas tran vpre find v(vctrl) at=400n
let cs_over_ci = {$pa}.rcs
echo "vctrl_pre_v = $&vpre"
echo "f_start_mhz = $&f_start_mhz"
echo "start_err_pct = $&start_err_pct"
echo "vos_mv = $&vos_mv"
echo "xfer_eff = $&xfer_eff"
echo "residue_pct = $&residue_pct"
echo "cs_over_ci = $&cs_over_ci"
.endc
.end
