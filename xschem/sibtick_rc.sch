v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_rc: R0, charge-current steering and discharge of the Sibtick front end} -400 -700 0 0 0.5 0.5 {}
T {V_R = I_R*R0 on VR. I_C goes to VC in PHI_CH, else to the dump resistor (a copy of R0: node at V_R).} -400 -650 0 0 0.3 0.3 {}
T {VC is discharged to VSS in PHI_DSCH. Sizes are for ss, -40 C, 1.62 V (V_R <= 0.53 V there).} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -540 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -510 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -380 -480 0 0 {name=p3 lab=VR}
C {devices/iopin.sym} -380 -450 0 0 {name=p4 lab=IC}
C {devices/iopin.sym} -380 -420 0 0 {name=p5 lab=VC}
C {devices/ipin.sym} -380 -390 0 0 {name=p6 lab=PHI_DSCH}
C {devices/ipin.sym} -380 -360 0 0 {name=p7 lab=PHI_CH}
C {devices/ipin.sym} -380 -330 0 0 {name=p8 lab=PHI_CHB}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R0A W=1.41 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=VR}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=R0M}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {R0 = 2 x 1.41/23.1 res_high_po, 11.2 kOhm at 27 C with heads: V_R 0.45 V at 40 uA; the value centres the C0 bracket;
two equal segments for a folded layout; w 1.41 keeps the heads (no TC) near 4% of R0} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -180 0 0 {name=R0B W=1.41 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l4 lab=R0M}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDA W=1.41 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l7 lab=DUMP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l8 lab=DM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RDB W=1.41 L=23.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l69 lab=DM}
C {devices/lab_pin.sym} 0 130 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l71 lab=VSS}
T {dump resistor RDA + RDB, a copy of R0 (same width, segments and heads): I_C is dumped at the level
that ends a charge at lock, V_R + the switch drop, at every corner. IC carries ~100 fF (the 70 cascodes
of kdist's I_C and its EN switches), whose charge returns only if IC leaves and ends the window at the
same level: about 2.7 ps of window per mV between them. The first cut's 0.35/10.3 (narrow, more head
resistance) sat 10-15 mV off at ss_cold and ff_hot: -36 and +27 ps (the design review, DR12)} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MCH W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=IC}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VC}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=CHG}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 lab=VSS}
T {steering, lvt 2/0.35: Vth 0.71 V at ss, -40 C with 0.53 V on the source, so 0.38 V overdrive
at 1.62 V (L 0.15 gives 0.79 V); IC 46 mV above VC at 40 uA (69 mV at ss, -40 C); a matched pair} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MDU W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 lab=IC}
C {devices/lab_pin.sym} 20 350 0 1 {name=l15 lab=DUMP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l16 lab=DUG}
C {devices/lab_pin.sym} 20 320 0 1 {name=l17 lab=VSS}
T {equal to MCH (equal drops: the dump level tracks the level at the end of a charge)} 60 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MDS W=10 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l18 lab=VC}
C {devices/lab_pin.sym} 20 490 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -20 460 0 0 {name=l20 lab=DSG}
C {devices/lab_pin.sym} 20 460 0 1 {name=l21 lab=VSS}
T {discharge, 10/0.15 in 4 fingers: ~45 Ohm at 27 C, 70 Ohm at ss, -40 C, 1.62 V. At code 0 the
plates of the off bits discharge in series with it and the ties: tau = (R_MDS + R_ties) x 4.7 pF
~0.7 ns (1.1 ns at ss, -40 C), so the residue is < 1e-4 by the end of a 12.5 ns PHI_DSCH} 60 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MDD W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l22 lab=VC}
C {devices/lab_pin.sym} 20 610 0 1 {name=l23 lab=VC}
C {devices/lab_pin.sym} -20 580 0 0 {name=l24 lab=DSGB}
C {devices/lab_pin.sym} 20 580 0 1 {name=l25 lab=VSS}
T {dummy, half of MDS, drain and source on VC, gate on the complement one inverter later: it
takes back the channel charge and overlap kick that MDS leaves on VC (a 5 um switch left
-1.2 mV on 4.3 pF, 0.3 mV more from 1.62 to 1.98 V; 99% cancelled); it turns on once MDS is off} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 400 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 370 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -480 430 0 1 {name=l27 lab=DSB}
C {devices/lab_pin.sym} -520 400 0 0 {name=l28 lab=PHI_DSCH}
C {devices/lab_pin.sym} -480 400 0 1 {name=l29 lab=VDD}
T {PHI_DSCH inverted} -440 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 470 0 1 {name=l30 lab=DSB}
C {devices/lab_pin.sym} -480 530 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -520 500 0 0 {name=l32 lab=PHI_DSCH}
C {devices/lab_pin.sym} -480 500 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -500 640 0 0 {name=RH W=0.35 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 610 0 1 {name=l34 lab=DSB}
C {devices/lab_pin.sym} -500 670 0 1 {name=l35 lab=DSBD}
C {devices/lab_pin.sym} -520 640 0 0 {name=l36 lab=VSS}
T {hold delay: 0.35/30 res_high_po (~28 kOhm) into a 5.5 um MIM (~64 fF): MDS opens 1.9 ns after
PHI_DSCH falls (2.9 ns at ss, -40 C; 1.4 ns at ff, 125 C), after the ties of sibtick_c0: their
channel charge, kicked into VC through the off plates (-2.6 mV at code 0 if VC floats with them),
is drained by MDS before VC floats. Well inside the T/2 >= 4 ns before PHI_CH} -440 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 760 0 0 {name=CH1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 730 0 1 {name=l37 lab=DSBD}
C {devices/lab_pin.sym} -500 790 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 400 0 0 {name=MNAPA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 370 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -780 430 0 1 {name=l40 lab=DSG}
C {devices/lab_pin.sym} -820 400 0 0 {name=l41 lab=DSB}
C {devices/lab_pin.sym} -780 400 0 1 {name=l42 lab=VDD}
T {NAND(DSB, DSBD) drives MDS (~17 fF, edges ~150 ps): MDS closes at once when PHI_DSCH rises
and opens the hold delay after it falls} -740 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 520 0 0 {name=MNAPB W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 490 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -780 550 0 1 {name=l44 lab=DSG}
C {devices/lab_pin.sym} -820 520 0 0 {name=l45 lab=DSBD}
C {devices/lab_pin.sym} -780 520 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 640 0 0 {name=MNANA W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 610 0 1 {name=l47 lab=DSG}
C {devices/lab_pin.sym} -780 670 0 1 {name=l48 lab=NAX}
C {devices/lab_pin.sym} -820 640 0 0 {name=l49 lab=DSB}
C {devices/lab_pin.sym} -780 640 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 760 0 0 {name=MNANB W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 730 0 1 {name=l51 lab=NAX}
C {devices/lab_pin.sym} -780 790 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -820 760 0 0 {name=l53 lab=DSBD}
C {devices/lab_pin.sym} -780 760 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 900 0 0 {name=MI3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 870 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} -480 930 0 1 {name=l56 lab=DSGB}
C {devices/lab_pin.sym} -520 900 0 0 {name=l57 lab=DSG}
C {devices/lab_pin.sym} -480 900 0 1 {name=l58 lab=VDD}
T {complement for the dummy MDD} -440 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1000 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 970 0 1 {name=l59 lab=DSGB}
C {devices/lab_pin.sym} -480 1030 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -520 1000 0 0 {name=l61 lab=DSG}
C {devices/lab_pin.sym} -480 1000 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 500 200 0 0 {name=CWIC m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 500 170 0 1 {name=l63 lab=IC}
C {devices/lab_pin.sym} 500 230 0 1 {name=l64 lab=VSS}
T {estimated wire load} 540 190 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 320 0 0 {name=CWVC m=1 value=3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 500 290 0 1 {name=l65 lab=VC}
C {devices/lab_pin.sym} 500 350 0 1 {name=l66 lab=VSS}
T {estimated wire load} 540 310 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 440 0 0 {name=CWDU m=1 value=1f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 500 410 0 1 {name=l67 lab=DUMP}
C {devices/lab_pin.sym} 500 470 0 1 {name=l68 lab=VSS}
T {estimated wire load} 540 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MNCPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l101 lab=NCM}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l102 lab=PHI_CHB}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MNCPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l104 lab=NCM}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l105 lab=CHG}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l106 lab=DUG}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MNCNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l108 lab=CHG}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l110 lab=PHI_CHB}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MNCNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l112 lab=CHG}
C {devices/lab_pin.sym} 920 90 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 880 60 0 0 {name=l114 lab=DUG}
C {devices/lab_pin.sym} 920 60 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MNDPA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l117 lab=NDM}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l118 lab=PHI_CH}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=MNDPB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l120 lab=NDM}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l121 lab=DUG}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l122 lab=CHG}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MNDNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l124 lab=DUG}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l126 lab=PHI_CH}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 0 {name=MNDNB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l128 lab=DUG}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l130 lab=CHG}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MDUD W=0.84 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l132 lab=IC}
C {devices/lab_pin.sym} 920 330 0 1 {name=l133 lab=IC}
C {devices/lab_pin.sym} 880 300 0 0 {name=l134 lab=CHG}
C {devices/lab_pin.sym} 920 300 0 1 {name=l135 lab=VSS}
T {local drivers of the steering gates: two matched NOR2 (NMOS 0.84/0.15, series PMOS 1.68/0.15), cross-
coupled for non-overlap. CHG (MCH) = NOR(PHI_CHB, DUG), DUG (MDU) = NOR(PHI_CH, CHG). The window opens as
PHI_CH rises and DUG falls (MDU off; CHG rises only after it) and closes as PHI_CHB rises and CHG falls
(MCH off; DUG rises only after it): both edges are the falling edges of equal gates from the rising
edges of matched flip-flops, and the phase nets carry only a NOR input each (~4 fF), not a switch gate.
Break before make at the close: the dump node has decayed to 0 V during PHI_CH, and with MDU on while MCH
was still on it drained V_C through both switches (-65 to -77 ps at ff_hot). Between the two, I_C
charges IC for a gate delay (~20 mV). While EN is low (PHI_CH low, PHI_CHB high) MDU is on: I_C has its
path from the moment EN turns it on} 860 -460 0 0 0.25 0.25 {}
T {dummy on IC, lvt 0.84/0.35 (0.42 of MDU), gate CHG: it takes back from IC the channel charge that MDU
leaves there as it turns off at the opening (IC passes it on to VC; the rest goes to the dump node),
and returns its own as MCH opens at the close. Without it the window read -18 to -53 ps at lock
(rc alone, tt/ss_cold/ff_hot); 0.70 um gave +8 to +16 ps, 0.84 um +21 to +24 ps (flattest over
corners), 1.0 um +31 to +36 ps} 940 280 0 0 0.25 0.25 {}
