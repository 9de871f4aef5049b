* gen_loop: phase margin of the two loops of sibtick_gen (OTA_P forcing dVBE on R_BP, OTA_C forcing
* VBE on R_BC), loaded by sibtick_kdist (EN high, typical TC codes) as in the IP.
* Each loop is opened at its OTA with the operating point kept, by two AC current injections (bench
* sources, DC 0): into the OTA output (VBP or VBT) for the feedback path H = v_d/v_out, and into the
* OTA's non-inverting input node (A or B) for the forward gain A = v_out/v_d, v_d = v(in+) - v(E1).
* Each injection sees only the OTA as the source driving the output node, so T = -A*H is the return
* ratio at the OTA's transconductance; pm = 180 + phase(T) at |T| = 1. Checked once against
* Middlebrook's double injection at a 0 V source put between the OTA outputs and the unit gates in a
* copy of the cell (tt): 89.7 and 77.2 deg there, 89.3 and 78.1 deg here. Below crossover the two
* differ (the OTA also answers its tail current and common mode), so no low-frequency gain is printed.
* err_ptat_mv, err_ctat_mv: OTA input errors |V(A)-V(E1)|, |V(B)-V(E1)| at the operating point.
* vos_ptat_mv, vos_ctat_mv: the same with their sign, V(A)-V(E1) and V(B)-V(E1): under mismatch
* their spread is the OTAs' input offset (dVBE is about 42 mV, VBE about 0.68 V).

* The bias lines carry the core's estimated wire loads (spice/sibtick_wires.spice).
.include ../spice/sibtick_wires.spice
Vdd vdd 0 {vdd}
Ren vdd en 1k
Rt22 vdd tc2_2 1k
Rt21 0 tc2_1 1k
Rt20 0 tc2_0 1k
Rt14 vdd tc1_4 1k
Rt13 0 tc1_3 1k
Rt12 0 tc1_2 1k
Rt11 0 tc1_1 1k
Rt10 0 tc1_0 1k
xdut vdd 0 tc2_2 tc2_1 tc2_0 vbp vbt vcas sibtick_gen
xkd vdd 0 en vbp vbt vcas tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 ir ic ibi ibv sibtick_kdist
xr0 ir 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
xrc ic 0 0 sky130_fd_pr__res_high_po W=1.41 L=46.5
xni ibi ibi 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* AC injections, DC 0
iop 0 vbp dc 0 ac 0
iip 0 xdut.a dc 0 ac 0
ioc 0 vbt dc 0 ac 0
iic 0 xdut.b dc 0 ac 0

.control
option numdgt=9
op
let err_p = abs(v(xdut.a) - v(xdut.e1))*1e3
let err_c = abs(v(xdut.b) - v(xdut.e1))*1e3
echo "err_ptat_mv = $&err_p"
echo "err_ctat_mv = $&err_c"
let vos_p = (v(xdut.a) - v(xdut.e1))*1e3
let vos_c = (v(xdut.b) - v(xdut.e1))*1e3
echo "vos_ptat_mv = $&vos_p"
echo "vos_ctat_mv = $&vos_c"
* loop P: H from the injection at VBP (plot ac1), A from the injection at A (plot ac2)
alter iop acmag=1
ac dec 20 10 1g
let hp = (v(xdut.a) - v(xdut.e1))/v(vbp)
alter iop acmag=0
alter iip acmag=1
ac dec 20 10 1g
let t = -(v(vbp)/(v(xdut.a) - v(xdut.e1)))*ac1.hp
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_ptat_hz when tmag=1 fall=1
let ugf_ptat_khz = ugf_ptat_hz/1e3
meas ac phase_ptat_deg find tph when tmag=1 fall=1
let pm_ptat_deg = 180 + phase_ptat_deg
print ugf_ptat_khz pm_ptat_deg
alter iip acmag=0
* loop C: injections at VBT (plot ac3) and B (plot ac4)
alter ioc acmag=1
ac dec 20 10 1g
let hc = (v(xdut.b) - v(xdut.e1))/v(vbt)
alter ioc acmag=0
alter iic acmag=1
ac dec 20 10 1g
let t = -(v(vbt)/(v(xdut.b) - v(xdut.e1)))*ac3.hc
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_ctat_hz when tmag=1 fall=1
let ugf_ctat_khz = ugf_ctat_hz/1e3
meas ac phase_ctat_deg find tph when tmag=1 fall=1
let pm_ctat_deg = 180 + phase_ctat_deg
print ugf_ctat_khz pm_ctat_deg
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
