* params_intdc - part of the parameter deck (benches/params.sp): the integrator OTA's DC offset at
* each temperature and the clamps of VCTRL
*
* The circuit of benches/int_loop.sp (PHI_XFER high, the DC loop closed through a level shift and
* a loop-breaking L, VCTRL at the typical code's lock level). Operating points only:
*   vosdc_mv at -40, 0, 27, 85, 125 C: V(VINV) - V(VR) that holds VCTRL (int_loop's vos_mv). The
*     loop locks where the charge moved in XFER, C_S (V_R - V_C - (V(VINV) - V(VR))), is zero, so
*     scripts/params.tcl writes V_os = -vosdc_mv. Under mismatch this carries the sample's OTA
*     offset. Left out: the switches' charge injection, which int_xfer's lock-point offset adds
*     (at 64 MHz its vos64_mv less int_loop's vos_mv: +0.06, +0.02, -0.06 mV at tt, ss_cold,
*     ff_hot by the design notes' table: at most 0.015% of f).
*   vmin_v, vmax_v at tfull: VCTRL with the level shift moved by +1.5 V and -1.5 V, which drives
*     the OTA's output to the foot and the top of its swing at DC (the clamps: its output stage's
*     limits; 0.04 and 1.80 V at tt, 27 C, 0.06 and 1.98 V at ff_hot, 125 C).
* Appends
*   intdc TEMP vosdc_mv        (each temperature)
*   clamp TFULL vmin_v vmax_v
* to params.out in the run folder.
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
.control
set num_threads=1
if $?ptemps = 0
  set ptemps = ( -40 0 27 85 125 )
end
if $?tfull = 0
  set tfull = 27
end
foreach tc $ptemps
  option temp = $tc
  op
  let vosdc = 1000*(v(xdut.vinv) - v(vr))
  echo "intdc $tc $&vosdc" >> params.out
  destroy all
end
option temp = $tfull
alter vdel dc = 1.5
op
let vlo = v(vctrl)
set vmin = "$&vlo"
alter vdel dc = -1.5
op
let vhi = v(vctrl)
echo "clamp $tfull $vmin $&vhi" >> params.out
.endc
.end
