* kdist_out - a 40 uA output of sibtick_kdist (I_R or I_C) as the front-end benches feed it: an
* exact current with the output's real capacitance.
*
* The front end's benches need a charge current that they know exactly (the charge window is
* judged against a reference that takes the same current for exactly 4 T), so the current is a
* bench source; but the node must carry what sibtick_kdist puts on it. I_R and I_C leave the cell
* through the same stage: 70 cascodes (lvt 2/2, gate at VCAS) into the EN steering switches (NMOS
* 2/0.15: 5 to the output, 2 to VSS); those drains and switches are the output's capacitance:
* 94 fF at 0.45 V at tt, 100 fF at ss_cold, 88 fF at ff_hot, and 97 / 117 / 90 fF at 0.6 V
* (kdist_rout, cout_ic_ff and cout_ic_06_ff: an .ac run of the cell fed by sibtick_gen). This
* stand-in is those very devices, with the current put into the cascodes' sources and VCAS from a
* diode like sibtick_gen's (lvt 0.6/20 at about I_T/4), so its capacitance follows the corner and
* the voltage as the cell's does: 1.2-1.6% below cout_ic_ff at tt, ss_cold and ff_hot, 0-0.6 V (a
* scratch .ac run of the two side by side). It must follow sibtick_kdist's output stage (cascode
* count, switch sizes) if that changes.
*
* The drawn cell adds its wiring: the cascode drains (c2, r2) run through the whole unit array, and
* the extracted cell's outputs read cout_ic_ff 207 / 213 / 201 fF and cout_ir_ff 190 / 199 / 183 fF
* at tt / ss_cold / ff_hot (kdist_rout on the extracted sibtick_kdist, 2026-12-22) against 94 / 100
* / 88 fF of devices alone: 113 fF more on I_C's drain node and 97 fF on I_R's, the same at every
* corner, as wire capacitance is. cw puts it on the cascode drains (I_C's by default; the benches
* give I_R's copy cw=97f).
*
*   xic VDD VSS EN IC kdist_out i=40u
*   xir VDD VSS EN VR kdist_out i=40u cw=97f

.subckt kdist_out VDD VSS EN OUT i=40u cw=113f
* the units' current, exact
iu VDD c1 {i}
* VCAS: lvt diode 0.6/20 at about I_T/4, as in sibtick_gen
xmcb vcas vcas VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 m=1
ivc vcas VSS 0.57u
* the cascodes (XMCK, XMRK of sibtick_kdist)
xmck c1 vcas c2 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=70
* the drawn cell's wiring on the cascode drains (from the extraction, above)
cwire c2 VSS {cw}
* EN steering (XMCO to the output, XMCD to VSS); EN's complement as the cell's local inverter gives it
xmco c2 EN OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=5
xmcd c2 enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=2
xmi1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
xmi2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 m=1
.ends kdist_out
