int_xfer: integrator lock-point offset at CK64 = 30, 64 and 125 MHz, transfer settling, preset
* The switch phases come from sibtick_phase (transistors) on an ideal CK64, so that their edges and
* the skews between a phase and its complement are those of the loop. EN rises at 100 ns (100 ps
* edge, 1 kOhm); kdist's IB_INT, IB_V2I and V_R come up over 20 ns after it. CK64 starts at
* 180 ns (the ring's first edge comes 45-134 ns after EN, vco_floor): the phase logic holds state 0,
* PHI_XFER high, until the first rising edge at 180 ns + T/2, so frame n >= 1 starts at
* 180 ns + (8n - 0.5) T. VC sits on a
* C0-sized MIM (5.7 pF, the typical code) that an ideal bench switch ties to V_R + d during PHI_CH
* (I_C's place); d = 0 up to frame 10, d = 20 mV from frame 11. VCTRL drives the V-to-I and the VCO.
* One run per CK64 (30, 64, 125 MHz), 18 frames each:
*   vosNN_mv: lock-point offset: V_C - V_R at the end of INT (0.2 ns before PHI_INT falls) at which
*     VCTRL stands still: from the VCTRL drift per frame with d = 0 (frames 4-10) and with d = 20 mV
*     (frames 13-17) against V_C - V_R at the end of INT in frames 9 and 16, linearly
*   midNN_mv: the same at mid-INT (where the whole loop's lock proof samples)
*   etaNN: share of the charge moved in one XFER: VCTRL step per volt of V_C - V_R at the end of INT,
*     against C_S/C_INT
*   vos_max_mv: the largest |vosNN_mv|
*   residue_pct: |VINV - V_R| at the end of XFER against its largest value in that XFER (frame 12,
*     the first 20 mV transfer), at 125 MHz
*   vctrl_pre_v, f_start_mhz, start_err_pct: VCTRL and the VCO at 400 ns (300 ns after EN, the OTA
*     settled, before any error is moved), against the typical code's lock (50, 64, 86 MHz at -40,
*     27, 125 C, quadratic in T), from the 64 MHz run
*   cs_over_ci: C_S/C_INT from bench copies of the two kit MIMs
.param tck = 33.333n
.param tsw = {180n + 87.5*tck}
* Nets between blocks carry the core's estimated wire loads (spice/sibtick_wires.spice); CK64 also
* 30 fF for the phase logic's clock inputs.
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
btc tc 0 v = temper
ven en0 0 pwl(0 0 100n 0 100.1n {vdd})
ren en0 en 1k
vck ck 0 pulse(0 {vdd} {180n + 0.5*tck - 25p} 50p 50p {0.5*tck - 50p} {tck})
xph vdd 0 ck en clkout dsch phx phxb phch phchb phi phib sibtick_phase
* phase loads: the core's wires, and the other cells' inputs: sibtick_rc's and sibtick_c0's on
* PHI_DSCH (40 fF), sibtick_rc's NOR inputs on PHI_CH and PHI_CHB (3 fF), the pin's on CLK_OUT
cdsch dsch 0 40f
cch phch 0 3f
cchb phchb 0 3f
cclk clkout 0 20f
cw_dsch dsch 0 {cw_dsch}
cw_ch phch 0 {cw_ch}
cw_chb phchb 0 {cw_chb}
cw_int phi 0 {cw_int}
cw_intb phib 0 {cw_intb}
cw_xfer phx 0 {cw_xfer}
cw_xferb phxb 0 {cw_xferb}
cw_out clkout 0 {cw_out}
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
xvco vdd 0 en ivco ckv sibtick_vco
cck ckv 0 30f
cw_ck64 ckv 0 {cw_ck64}
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}
* bench copies of C_S and C_INT
vcs1 cs1 0 dc 0 ac 1
xcs1 cs1 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
vci1 ci1 0 dc 0 ac 1
xci1 ci1 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.control
set num_threads=1
save vctrl vr vc xdut.vinv ckv tc vdd i(vcs1) i(vci1)
ac lin 1 1meg 1meg
let rcs = imag(i(vcs1))/imag(i(vci1))
let cs_over_ci = rcs
echo "cs_over_ci = $&cs_over_ci"
set pa = $curplot
set vmx = 0
foreach fck 30 64 125
  if $fck = 30
    alterparam tck = 33.333n
  end
  if $fck = 64
    alterparam tck = 15.625n
  end
  if $fck = 125
    alterparam tck = 8n
  end
  reset
  let tstop = 180n + 18*8*1u/$fck
  tran 0.05n $&tstop 0 0.05n
  let tkv = 1u/$fck
  let f = 8*tkv
  let fs = 180n - 0.5*tkv
  let ta = fs + 4*f + 5.5*tkv
  let tb = fs + 10*f + 5.5*tkv
  let tc2 = fs + 13*f + 5.5*tkv
  let td = fs + 17*f + 5.5*tkv
  let te0 = fs + 9*f + 7.5*tkv - 0.2n
  let te1 = fs + 16*f + 7.5*tkv - 0.2n
  let tm0 = fs + 9*f + 6.75*tkv
  let tx0 = fs + 12*f
  let tx1 = fs + 12*f + 1.5*tkv - 0.2n
  meas tran va find v(vctrl) at=$&ta
  meas tran vb find v(vctrl) at=$&tb
  meas tran vc2 find v(vctrl) at=$&tc2
  meas tran vd find v(vctrl) at=$&td
  let e = v(vc) - v(vr)
  meas tran e0 find e at=$&te0
  meas tran e1 find e at=$&te1
  meas tran m0 find e at=$&tm0
  let d0 = (vb - va)/6
  let d1 = (vd - vc2)/4
  let k = (d1 - d0)/(e1 - e0)
  let vos = 1000*(e0 - d0/k)
  let mid = 1000*(m0 - d0/k)
  let eta = k/{$pa}.rcs
  echo "vos{$fck}_mv = $&vos"
  echo "mid{$fck}_mv = $&mid"
  echo "eta{$fck} = $&eta"
  let vprev = abs($vmx)
  if abs(vos) > vprev
    set vmx = "$&vos"
  end
  if $fck = 64
    let vh = v(vdd)[0]/2
    meas tran ta1 when v(ckv)=vh td=400n rise=1
    meas tran tb1 when v(ckv)=vh td=400n rise=5
    let tcel = v(tc)[0]
    let ftyp = 58.2565281e6 + 0.210179160e6*tcel + 9.41489214e1*tcel^2
    let f_start_mhz = 4/(tb1 - ta1)/1e6
    let start_err_pct = 100*(4/(tb1 - ta1)/ftyp - 1)
    meas tran vpre find v(vctrl) at=400n
    echo "vctrl_pre_v = $&vpre"
    echo "f_start_mhz = $&f_start_mhz"
    echo "start_err_pct = $&start_err_pct"
  end
  if $fck = 125
    let vdiff = v(xdut.vinv) - v(vr)
    meas tran dmax max vdiff from=$&tx0 to=$&tx1
    meas tran dmin min vdiff from=$&tx0 to=$&tx1
    meas tran dend find vdiff at=$&tx1
    let residue_pct = 100*abs(dend)/max(abs(dmax), abs(dmin))
    echo "residue_pct = $&residue_pct"
  end
end
let vos_max_mv = abs($vmx)
echo "vos_max_mv = $&vos_max_mv"
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
