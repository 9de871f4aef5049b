int_loop: integrator OTA in its charge-transfer configuration, loop gain and phase margin
* PHI_XFER high: C_S sits between VR and the OTA's inverting input VINV, C_INT from VINV to VCTRL,
* and the V-to-I (with the VCO it feeds) loads VCTRL. No port or wire cuts this loop, so the bench
* keeps the locked operating point with a loop-breaking L that closes the DC loop only (VCTRL ->
* level shift -> VINV) and solves the two-node loop from two AC runs, VR at AC ground:
*   run B, 1 A into VCTRL:  Z = v(VCTRL), B = v(VINV)/Z     (B = C_INT / sum of C on VINV)
*   run C, 1 A into VINV:   r = v(VINV)/v(VCTRL)
* With the OTA as gm(s) from VINV into VCTRL and U the other admittance on VCTRL:
*   VCTRL: U + s*C_INT*(1-B) + gm*B = 1/Z;  (U + s*C_INT)*VCTRL = (s*C_INT - gm)*VINV
* so gm = 1/(Z*(B - r)) + s*C_INT, and the return ratio at the OTA input, T = gm*B/(U + s*C_INT*(1-B)),
* is T = W/(1-W) with W = gm*B*Z. C_INT is read from a bench copy of the kit MIM of the same size.
* pm_deg = 180 + phase(T) where |T| = 1.
* vos_low_mv: the OTA's DC input offset with VCTRL held at 0.46 V, the lowest lock level met
* (code 511 on fast transistors with R and C high at 125 C and 1.62 V, a crossing): near the foot
* of its output swing the NMOS cascode leaves saturation and the OTA needs an input offset to hold
* VCTRL, which the loop then reads as V_C - V_R (the design review, DR19).
* Nets between blocks carry the core's estimated wire loads (spice/sibtick_wires.spice); CK64 also
* 30 fF for the phase logic's clock inputs.
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
btc tc 0 v = temper
* V_R follows VBE (0.52 V at -40 C, 0.45 V at 27 C, 0.35 V at 125 C), with R0 as source impedance
bvr vrs 0 v = 0.45 - 1.05e-3*(temper - 27)
vac vra vrs dc 0
xr0 vr vra 0 sky130_fd_pr__res_high_po w=1.41 l=48
* VC rests on a C0-sized MIM (open in XFER)
xc0 vc 0 sky130_fd_pr__cap_mim_m3_1 w=53 l=53
rvc vc vr 10meg
* EN and the phases through 1 kOhm: XFER high, INT low
ven en0 0 {vdd}
ren en0 en 1k
vxf xf0 0 {vdd}
rxf xf0 phx 1k
vxfb xfb0 0 0
rxfb xfb0 phxb 1k
vin in0 0 0
rin in0 phi 1k
vinb inb0 0 {vdd}
rinb inb0 phib 1k
* bias currents as kdist gives them: 2 uA each, cascoded source ~50 MOhm
iint vdd ibint 2u
roint vdd ibint 50meg
iv2i vdd ibv2i 2u
rov2i vdd ibv2i 50meg
xdut vdd 0 en vr vc phi phib phx phxb ibint vctrl sibtick_int
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
xvco vdd 0 en ivco ck sibtick_vco
cck ck 0 30f
cw_ck64 ck 0 {cw_ck64}
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}
cw_vr vr 0 {cw_vr}
cw_vc vc 0 {cw_vc}
* DC loop only: VCTRL at the typical code's lock level (0.97 V at -40 C, 0.845 V at 27 C, 0.70 V at 125 C)
bsh vctrl sh0 v = (0.845 - 1.65e-3*(temper - 27)) - (0.45 - 1.05e-3*(temper - 27))
vdel sh0 sh dc 0
lbrk sh xdut.vinv 1e12
iinj 0 vctrl dc 0 ac 1
iiny 0 xdut.vinv dc 0 ac 0
* C_INT copy (12.4 x 12.4 um MIM) for its value at this corner
vci cip 0 dc 0 ac 1
xci cip 0 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.control
save vctrl vr xdut.vinv i(vci) tc
op
let vctrl_v = v(vctrl)
let vos_mv = 1000*(v(xdut.vinv) - v(vr))
echo "vctrl_v = $&vctrl_v"
echo "vos_mv = $&vos_mv"
* DC gain: move VCTRL by +-0.1 V through the DC loop's level shift
alter vdel dc = 0.1
op
let vd1 = v(xdut.vinv) - v(vr)
let vc1 = v(vctrl)
set pop = $curplot
alter vdel dc = -0.1
op
let a0_db = db(abs(({$pop}.vc1 - v(vctrl))/({$pop}.vd1 - v(xdut.vinv) + v(vr))))
echo "a0_db = $&a0_db"
* VCTRL at 0.46 V through the same level shift
let vlow = 0.46 - (0.845 - 1.65e-3*(v(tc) - 27))
alter vdel dc = $&vlow
op
let vctrl_low_v = v(vctrl)
let vos_low_mv = 1000*(v(xdut.vinv) - v(vr))
echo "vctrl_low_v = $&vctrl_low_v"
echo "vos_low_mv = $&vos_low_mv"
alter vdel dc = 0
op
ac dec 40 1e3 1e9
let z = v(vctrl)
let bb = v(xdut.vinv)/z
let ci = -imag(i(vci))/(2*pi*frequency)
set pb = $curplot
alter @iinj[acmag] = 0
alter @iiny[acmag] = 1
ac dec 40 1e3 1e9
let r = v(xdut.vinv)/v(vctrl)
let gm = 1/({$pb}.z*({$pb}.bb - r)) + j(2*pi*frequency)*{$pb}.ci
let w = gm*{$pb}.bb*{$pb}.z
let t = w/(1 - w)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
let t0_db = tdb[0]
let beta = real({$pb}.bb[0])
let gm_us = 1e6*real(gm[0])
let ci_ff = 1e15*{$pb}.ci[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "t0_db = $&t0_db"
echo "beta = $&beta"
echo "gm_us = $&gm_us"
echo "ci_ff = $&ci_ff"
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
