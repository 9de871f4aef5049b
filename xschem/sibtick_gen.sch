v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_gen: PTAT and CTAT unit currents, cascode bias, start-up, TC2 trim} -400 -700 0 0 0.50 0.50 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=TC2[2]}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=TC2[1]}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=TC2[0]}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} -600 -360 0 0 {name=p7 lab=VBT}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=VCAS}
T {Unit current ~0.56 uA (I_P/4): lvt PMOS 2/8 (VSD ~0.75 V tt, 0.92 V ss -40 C; lvt keeps VBP >= 0.7 V at ss -40 C 1.62 V} -400 -640 0 0 0.25 0.25 {}
T {so the NMOS-input OTAs have headroom with VBE 0.45-0.85 V). Each branch: units, then a cascode (lvt 2/2 a unit), as in sibtick_kdist.} -400 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=MP1 W=2 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l4 lab=VDD}
T {MP1: 4 units, I_P into Q1} -440 -355 0 0 0.18 0.18 {}
T {separate from MP2: their mismatch} -440 -341 0 0 0.18 0.18 {}
T {is the PTAT error} -440 -327 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -400 0 0 {name=MP2 W=2 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -160 -400 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} -120 -370 0 1 {name=l7 lab=p2}
C {devices/lab_pin.sym} -120 -400 0 1 {name=l8 lab=VDD}
T {MP2: 4 units, I_P into R_BP + Q2} -180 -355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -400 0 0 {name=MP3 W=2 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l10 lab=VBT}
C {devices/lab_pin.sym} 140 -370 0 1 {name=l11 lab=p3}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l12 lab=VDD}
T {MP3: 4 units, I_T into R_BC} 80 -355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -400 0 0 {name=MP4 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l15 lab=p4}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l16 lab=VDD}
T {MP4: a unit of I_P for VBN} 340 -355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 0 {name=MP5 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l18 lab=VBT}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l19 lab=p5}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l20 lab=VDD}
T {MP5: a unit of I_T for VBM} 600 -355 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -550 0 0 {name=MCB W=0.6 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -580 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l22 lab=VCAS}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l23 lab=VCAS}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l24 lab=VDD}
T {MCB: VCAS diode, 0.6/20 at I_T/4: units} -440 -505 0 0 0.18 0.18 {}
T {keep VSD 0.25 V over VDSAT, cascodes} -440 -491 0 0 0.18 0.18 {}
T {keep headroom at 0.6 V out, also at} -440 -477 0 0 0.18 0.18 {}
T {125 C 1.62 V: kdist Rout > 50 MOhm} -440 -463 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=MC1 W=2 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l25 lab=E1}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l27 lab=p1}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l28 lab=VDD}
T {MC1-5: cascodes, 2/2 a unit,} -440 -55 0 0 0.18 0.18 {}
T {same density as in kdist} -440 -41 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -100 0 0 {name=MC2 W=2 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -130 0 1 {name=l29 lab=A}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l30 lab=VCAS}
C {devices/lab_pin.sym} -120 -70 0 1 {name=l31 lab=p2}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -100 0 0 {name=MC3 W=2 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l33 lab=B}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l34 lab=VCAS}
C {devices/lab_pin.sym} 140 -70 0 1 {name=l35 lab=p3}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -100 0 0 {name=MC4 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l39 lab=p4}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -100 0 0 {name=MC5 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l41 lab=VBM}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l42 lab=VCAS}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l43 lab=p5}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} -400 60 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 1 {name=l45 lab=E1}
C {devices/lab_pin.sym} -420 60 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -380 90 0 1 {name=l47 lab=VSS}
T {Q1: x1, VBE ~0.70 V at 2 uA 27 C} -440 105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pnp_05v5.sym} -140 60 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 30 0 1 {name=l48 lab=E2}
C {devices/lab_pin.sym} -160 60 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -120 90 0 1 {name=l50 lab=VSS}
T {Q2a-e: x5 as five instances} -180 105 0 0 0.18 0.18 {}
T {for a common-centroid layout} -180 119 0 0 0.18 0.18 {}
T {QD1-3: dummies (every terminal on VSS):} -180 133 0 0 0.18 0.18 {}
T {Q1 in the middle of a 3 x 3 array,} -180 147 0 0 0.18 0.18 {}
T {Q2 at (-1,0) (0,1) (1,1) (1,-1) (-1,-1)} -180 161 0 0 0.18 0.18 {}
C {sky130_fd_pr/pnp_05v5.sym} 120 60 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=l51 lab=E2}
C {devices/lab_pin.sym} 100 60 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 140 90 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 380 60 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 30 0 1 {name=l54 lab=E2}
C {devices/lab_pin.sym} 360 60 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 400 90 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 640 60 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l57 lab=E2}
C {devices/lab_pin.sym} 620 60 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 660 90 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 60 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l60 lab=E2}
C {devices/lab_pin.sym} 880 60 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 920 90 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 200 0 0 {name=RBP1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 170 0 1 {name=l63 lab=A}
C {devices/lab_pin.sym} -400 230 0 1 {name=l64 lab=rbp}
C {devices/lab_pin.sym} -420 200 0 0 {name=l65 lab=VSS}
T {RBP1,2: R_BP = 2 units ~18.7 kOhm:} -440 245 0 0 0.18 0.18 {}
T {I_P = VT ln5 / R_BP ~2.25 uA} -440 259 0 0 0.18 0.18 {}
T {(unit 0.56 uA; the TC1 trim LSB in kdist,} -440 273 0 0 0.18 0.18 {}
T {lvt 0.65/20 = 0.137 unit: ~10.2 ppm/K)} -440 287 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} -140 200 0 0 {name=RBP2 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 170 0 1 {name=l66 lab=rbp}
C {devices/lab_pin.sym} -140 230 0 1 {name=l67 lab=E2}
C {devices/lab_pin.sym} -160 200 0 0 {name=l68 lab=VSS}
T {R_BC: 32 fixed units from B, then trim segments of 1, 1/2, 1/4 unit (TC2[2], [1], [0]), each shorted when its bit is high:} -400 245 0 0 0.25 0.25 {}
T {R_BC = 32 + (7 - code)/4 units, I_T = VBE / R_BC ~2.3 uA at code 4. Step 1/4 unit, 0.76% of I_T; range 5.0% of I_T (1.75 units less the on switches): the corners need 3.0% (K-fit).} -400 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -400 320 0 0 {name=RBC1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 290 0 1 {name=l69 lab=B}
C {devices/lab_pin.sym} -400 350 0 1 {name=l70 lab=rbc1}
C {devices/lab_pin.sym} -420 320 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 320 0 0 {name=RBC2 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 290 0 1 {name=l72 lab=rbc1}
C {devices/lab_pin.sym} -140 350 0 1 {name=l73 lab=rbc2}
C {devices/lab_pin.sym} -160 320 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 320 0 0 {name=RBC3 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 290 0 1 {name=l75 lab=rbc2}
C {devices/lab_pin.sym} 120 350 0 1 {name=l76 lab=rbc3}
C {devices/lab_pin.sym} 100 320 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 320 0 0 {name=RBC4 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 290 0 1 {name=l78 lab=rbc3}
C {devices/lab_pin.sym} 380 350 0 1 {name=l79 lab=rbc4}
C {devices/lab_pin.sym} 360 320 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 320 0 0 {name=RBC5 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 290 0 1 {name=l81 lab=rbc4}
C {devices/lab_pin.sym} 640 350 0 1 {name=l82 lab=rbc5}
C {devices/lab_pin.sym} 620 320 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 320 0 0 {name=RBC6 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 290 0 1 {name=l84 lab=rbc5}
C {devices/lab_pin.sym} 900 350 0 1 {name=l85 lab=rbc6}
C {devices/lab_pin.sym} 880 320 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 320 0 0 {name=RBC7 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 290 0 1 {name=l87 lab=rbc6}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l88 lab=rbc7}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 320 0 0 {name=RBC8 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l90 lab=rbc7}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l91 lab=rbc8}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 430 0 0 {name=RBC9 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 400 0 1 {name=l93 lab=rbc8}
C {devices/lab_pin.sym} -400 460 0 1 {name=l94 lab=rbc9}
C {devices/lab_pin.sym} -420 430 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 430 0 0 {name=RBC10 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 400 0 1 {name=l96 lab=rbc9}
C {devices/lab_pin.sym} -140 460 0 1 {name=l97 lab=rbc10}
C {devices/lab_pin.sym} -160 430 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 430 0 0 {name=RBC11 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 400 0 1 {name=l99 lab=rbc10}
C {devices/lab_pin.sym} 120 460 0 1 {name=l100 lab=rbc11}
C {devices/lab_pin.sym} 100 430 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 430 0 0 {name=RBC12 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 400 0 1 {name=l102 lab=rbc11}
C {devices/lab_pin.sym} 380 460 0 1 {name=l103 lab=rbc12}
C {devices/lab_pin.sym} 360 430 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 430 0 0 {name=RBC13 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 400 0 1 {name=l105 lab=rbc12}
C {devices/lab_pin.sym} 640 460 0 1 {name=l106 lab=rbc13}
C {devices/lab_pin.sym} 620 430 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 430 0 0 {name=RBC14 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 400 0 1 {name=l108 lab=rbc13}
C {devices/lab_pin.sym} 900 460 0 1 {name=l109 lab=rbc14}
C {devices/lab_pin.sym} 880 430 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 430 0 0 {name=RBC15 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l111 lab=rbc14}
C {devices/lab_pin.sym} 1160 460 0 1 {name=l112 lab=rbc15}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 430 0 0 {name=RBC16 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l114 lab=rbc15}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l115 lab=rbc16}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 540 0 0 {name=RBC17 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 510 0 1 {name=l117 lab=rbc16}
C {devices/lab_pin.sym} -400 570 0 1 {name=l118 lab=rbc17}
C {devices/lab_pin.sym} -420 540 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 540 0 0 {name=RBC18 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 510 0 1 {name=l120 lab=rbc17}
C {devices/lab_pin.sym} -140 570 0 1 {name=l121 lab=rbc18}
C {devices/lab_pin.sym} -160 540 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 540 0 0 {name=RBC19 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 510 0 1 {name=l123 lab=rbc18}
C {devices/lab_pin.sym} 120 570 0 1 {name=l124 lab=rbc19}
C {devices/lab_pin.sym} 100 540 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 540 0 0 {name=RBC20 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 510 0 1 {name=l126 lab=rbc19}
C {devices/lab_pin.sym} 380 570 0 1 {name=l127 lab=rbc20}
C {devices/lab_pin.sym} 360 540 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 540 0 0 {name=RBC21 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 510 0 1 {name=l129 lab=rbc20}
C {devices/lab_pin.sym} 640 570 0 1 {name=l130 lab=rbc21}
C {devices/lab_pin.sym} 620 540 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 540 0 0 {name=RBC22 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 510 0 1 {name=l132 lab=rbc21}
C {devices/lab_pin.sym} 900 570 0 1 {name=l133 lab=rbc22}
C {devices/lab_pin.sym} 880 540 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 540 0 0 {name=RBC23 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l135 lab=rbc22}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l136 lab=rbc23}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 540 0 0 {name=RBC24 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l138 lab=rbc23}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l139 lab=rbc24}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 650 0 0 {name=RBC25 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 620 0 1 {name=l141 lab=rbc24}
C {devices/lab_pin.sym} -400 680 0 1 {name=l142 lab=rbc25}
C {devices/lab_pin.sym} -420 650 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -140 650 0 0 {name=RBC26 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 620 0 1 {name=l144 lab=rbc25}
C {devices/lab_pin.sym} -140 680 0 1 {name=l145 lab=rbc26}
C {devices/lab_pin.sym} -160 650 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 650 0 0 {name=RBC27 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 620 0 1 {name=l147 lab=rbc26}
C {devices/lab_pin.sym} 120 680 0 1 {name=l148 lab=rbc27}
C {devices/lab_pin.sym} 100 650 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 650 0 0 {name=RBC28 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 620 0 1 {name=l150 lab=rbc27}
C {devices/lab_pin.sym} 380 680 0 1 {name=l151 lab=rbc28}
C {devices/lab_pin.sym} 360 650 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 650 0 0 {name=RBC29 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 620 0 1 {name=l153 lab=rbc28}
C {devices/lab_pin.sym} 640 680 0 1 {name=l154 lab=rbc29}
C {devices/lab_pin.sym} 620 650 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 650 0 0 {name=RBC30 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 620 0 1 {name=l156 lab=rbc29}
C {devices/lab_pin.sym} 900 680 0 1 {name=l157 lab=rbc30}
C {devices/lab_pin.sym} 880 650 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 650 0 0 {name=RBC31 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 620 0 1 {name=l159 lab=rbc30}
C {devices/lab_pin.sym} 1160 680 0 1 {name=l160 lab=rbc31}
C {devices/lab_pin.sym} 1140 650 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 650 0 0 {name=RBC32 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l162 lab=rbc31}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l163 lab=t2}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 760 0 0 {name=RT2_1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 730 0 1 {name=l165 lab=t2}
C {devices/lab_pin.sym} -400 790 0 1 {name=l166 lab=t1}
C {devices/lab_pin.sym} -420 760 0 0 {name=l167 lab=VSS}
T {RT2: 1 unit; RT1_1,2: 1/2 unit;} -440 805 0 0 0.18 0.18 {}
T {RT0_1-4: 1/4 unit (units in parallel)} -440 819 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 760 0 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 730 0 1 {name=l168 lab=t2}
C {devices/lab_pin.sym} -160 760 0 0 {name=l169 lab=TC2[2]}
C {devices/lab_pin.sym} -120 790 0 1 {name=l170 lab=t1}
C {devices/lab_pin.sym} -120 760 0 1 {name=l171 lab=VSS}
T {MW2,1,0: trim switches near VSS:} -180 805 0 0 0.18 0.18 {}
T {VGS ~VDD, Ron ~0.3 kOhm,} -180 819 0 0 0.18 0.18 {}
T {13% of the 2.3 kOhm quarter unit} -180 833 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 120 760 0 0 {name=RT1_1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 730 0 1 {name=l172 lab=t1}
C {devices/lab_pin.sym} 120 790 0 1 {name=l173 lab=t0}
C {devices/lab_pin.sym} 100 760 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 380 760 0 0 {name=RT1_2 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 730 0 1 {name=l175 lab=t1}
C {devices/lab_pin.sym} 380 790 0 1 {name=l176 lab=t0}
C {devices/lab_pin.sym} 360 760 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 760 0 0 {name=MW1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 730 0 1 {name=l178 lab=t1}
C {devices/lab_pin.sym} 620 760 0 0 {name=l179 lab=TC2[1]}
C {devices/lab_pin.sym} 660 790 0 1 {name=l180 lab=t0}
C {devices/lab_pin.sym} 660 760 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 760 0 0 {name=RT0_1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 730 0 1 {name=l182 lab=t0}
C {devices/lab_pin.sym} 900 790 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 880 760 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 760 0 0 {name=RT0_2 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l185 lab=t0}
C {devices/lab_pin.sym} 1160 790 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 760 0 0 {name=RT0_3 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l188 lab=t0}
C {devices/lab_pin.sym} 1420 790 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 760 0 0 {name=RT0_4 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l191 lab=t0}
C {devices/lab_pin.sym} 1680 790 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1660 760 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1940 760 0 0 {name=MW0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1960 730 0 1 {name=l194 lab=t0}
C {devices/lab_pin.sym} 1920 760 0 0 {name=l195 lab=TC2[0]}
C {devices/lab_pin.sym} 1960 790 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1960 760 0 1 {name=l197 lab=VSS}
T {OTA_P forces V(A) = V(E1), so dVBE falls on R_BP. OTA_C forces V(B) = V(E1). NMOS-lvt input, lvt mirror load at the unit current density (no systematic offset), tail of one unit current.} -400 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 940 0 0 {name=MN1 W=8 L=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 910 0 1 {name=l198 lab=da}
C {devices/lab_pin.sym} -420 940 0 0 {name=l199 lab=A}
C {devices/lab_pin.sym} -380 970 0 1 {name=l200 lab=ta}
C {devices/lab_pin.sym} -380 940 0 1 {name=l201 lab=VSS}
T {MN1,2: OTA_P input pair, lvt 16/4,} -440 985 0 0 0.18 0.18 {}
T {weak inversion, VGS ~0.3-0.45 V;} -440 999 0 0 0.18 0.18 {}
T {64 um2 for ~0.7 mV sigma each;} -440 1013 0 0 0.18 0.18 {}
T {two 8/4 halves each (m=2) for a} -440 1027 0 0 0.18 0.18 {}
T {common-centroid layout} -440 1041 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 940 0 0 {name=MN2 W=8 L=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 910 0 1 {name=l202 lab=VBP}
C {devices/lab_pin.sym} -160 940 0 0 {name=l203 lab=E1}
C {devices/lab_pin.sym} -120 970 0 1 {name=l204 lab=ta}
C {devices/lab_pin.sym} -120 940 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 940 0 0 {name=ML1 W=2 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 910 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 100 940 0 0 {name=l207 lab=da}
C {devices/lab_pin.sym} 140 970 0 1 {name=l208 lab=da}
C {devices/lab_pin.sym} 140 940 0 1 {name=l209 lab=VDD}
T {ML1,2: load 2/16 = half a unit at} 80 985 0 0 0.18 0.18 {}
T {half its current: VBP sits where} 80 999 0 0 0.18 0.18 {}
T {the units need it, no offset} 80 1013 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 940 0 0 {name=ML2 W=2 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 910 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 360 940 0 0 {name=l211 lab=da}
C {devices/lab_pin.sym} 400 970 0 1 {name=l212 lab=VBP}
C {devices/lab_pin.sym} 400 940 0 1 {name=l213 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 940 0 0 {name=MT1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 910 0 1 {name=l214 lab=ta}
C {devices/lab_pin.sym} 620 940 0 0 {name=l215 lab=VBN}
C {devices/lab_pin.sym} 660 970 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 660 940 0 1 {name=l217 lab=VSS}
T {MT1: tail = I_P/4, 0.56 uA} 600 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 1090 0 0 {name=MN3 W=4 L=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1060 0 1 {name=l218 lab=db}
C {devices/lab_pin.sym} -420 1090 0 0 {name=l219 lab=B}
C {devices/lab_pin.sym} -380 1120 0 1 {name=l220 lab=tb}
C {devices/lab_pin.sym} -380 1090 0 1 {name=l221 lab=VSS}
T {MN3,4, ML3,4: OTA_C, half the area of} -440 1135 0 0 0.18 0.18 {}
T {OTA_P: its offset matters 20x less (on} -440 1149 0 0 0.18 0.18 {}
T {VBE, not dVBE), and its mirror pole must} -440 1163 0 0 0.18 0.18 {}
T {stay above the 0.2-0.7 MHz crossover;} -440 1177 0 0 0.18 0.18 {}
T {MN3,4 as two 4/4 halves each (m=2)} -440 1191 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 1090 0 0 {name=MN4 W=4 L=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 1060 0 1 {name=l222 lab=VBT}
C {devices/lab_pin.sym} -160 1090 0 0 {name=l223 lab=E1}
C {devices/lab_pin.sym} -120 1120 0 1 {name=l224 lab=tb}
C {devices/lab_pin.sym} -120 1090 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1090 0 0 {name=ML3 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1060 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l227 lab=db}
C {devices/lab_pin.sym} 140 1120 0 1 {name=l228 lab=db}
C {devices/lab_pin.sym} 140 1090 0 1 {name=l229 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1090 0 0 {name=ML4 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1060 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 360 1090 0 0 {name=l231 lab=db}
C {devices/lab_pin.sym} 400 1120 0 1 {name=l232 lab=VBT}
C {devices/lab_pin.sym} 400 1090 0 1 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1090 0 0 {name=MT2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1060 0 1 {name=l234 lab=tb}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l235 lab=VBM}
C {devices/lab_pin.sym} 660 1120 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 660 1090 0 1 {name=l237 lab=VSS}
T {MT2: tail = I_T/4: the load current} 600 1135 0 0 0.18 0.18 {}
T {tracks I_T, so VBT sits at the load} 600 1149 0 0 0.18 0.18 {}
T {level: no systematic offset} 600 1163 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1240 0 0 {name=MNB W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1210 0 1 {name=l238 lab=VBN}
C {devices/lab_pin.sym} -420 1240 0 0 {name=l239 lab=VBN}
C {devices/lab_pin.sym} -380 1270 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} -380 1240 0 1 {name=l241 lab=VSS}
T {MNB: diode, 0.5 uA of I_P} -440 1285 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 1240 0 0 {name=MNM W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 1210 0 1 {name=l242 lab=VBM}
C {devices/lab_pin.sym} -160 1240 0 0 {name=l243 lab=VBM}
C {devices/lab_pin.sym} -120 1270 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} -120 1240 0 1 {name=l245 lab=VSS}
T {MNM: diode, 0.5 uA of I_T} -180 1285 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1240 0 0 {name=MNV W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1210 0 1 {name=l246 lab=VCAS}
C {devices/lab_pin.sym} 100 1240 0 0 {name=l247 lab=VBM}
C {devices/lab_pin.sym} 140 1270 0 1 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 140 1240 0 1 {name=l249 lab=VSS}
T {MNV: I_T/4 into MCB: CTAT, so VCAS} 80 1285 0 0 0.18 0.18 {}
T {sits higher when hot, where MCB} 80 1299 0 0 0.18 0.18 {}
T {would otherwise push it too low} 80 1313 0 0 0.18 0.18 {}
T {Start-up: CSX, CSY and MSU2 (lvt, on while YN is low) hold XN high at power-up: MSU5-7 pull VBP, VBT, VCAS down. Once both branches carry} -400 1340 0 0 0.25 0.25 {}
T {current (VBN, VBM up), MSU1,1B pull XN below MSU2: YN rises, MSU2 turns off, XN falls to VSS, MSU5-7 release. No static current once started.} -400 1355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1390 0 0 {name=MSU1 W=4 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1360 0 1 {name=l250 lab=XN}
C {devices/lab_pin.sym} -420 1390 0 0 {name=l251 lab=VBN}
C {devices/lab_pin.sym} -380 1420 0 1 {name=l252 lab=xs}
C {devices/lab_pin.sym} -380 1390 0 1 {name=l253 lab=VSS}
T {MSU1,1B: sense the real branch} -440 1435 0 0 0.18 0.18 {}
T {currents (NMOS diodes VBN, VBM):} -440 1449 0 0 0.18 0.18 {}
T {1-2 uA capacity at nominal current} -440 1463 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 1390 0 0 {name=MSU1B W=4 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 1360 0 1 {name=l254 lab=xs}
C {devices/lab_pin.sym} -160 1390 0 0 {name=l255 lab=VBM}
C {devices/lab_pin.sym} -120 1420 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} -120 1390 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1390 0 0 {name=MSU2 W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1360 0 1 {name=l258 lab=VDD}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l259 lab=YN}
C {devices/lab_pin.sym} 140 1420 0 1 {name=l260 lab=xp1}
C {devices/lab_pin.sym} 140 1390 0 1 {name=l261 lab=VDD}
T {MSU2A-F: XN pull-up, lvt 0.45/120 as six:} 80 1435 0 0 0.18 0.18 {}
T {<0.4 uA at full VDD, still tens of nA at} 80 1449 0 0 0.18 0.18 {}
T {0.6 V and 125 C, above the sense leakage} 80 1463 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1390 0 0 {name=MSU2B W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1360 0 1 {name=l262 lab=xp1}
C {devices/lab_pin.sym} 360 1390 0 0 {name=l263 lab=YN}
C {devices/lab_pin.sym} 400 1420 0 1 {name=l264 lab=xp2}
C {devices/lab_pin.sym} 400 1390 0 1 {name=l265 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1390 0 0 {name=MSU2C W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1360 0 1 {name=l266 lab=xp2}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l267 lab=YN}
C {devices/lab_pin.sym} 660 1420 0 1 {name=l268 lab=xp3}
C {devices/lab_pin.sym} 660 1390 0 1 {name=l269 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1390 0 0 {name=MSU2D W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l270 lab=xp3}
C {devices/lab_pin.sym} 880 1390 0 0 {name=l271 lab=YN}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l272 lab=xp4}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l273 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1390 0 0 {name=MSU2E W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1360 0 1 {name=l274 lab=xp4}
C {devices/lab_pin.sym} 1140 1390 0 0 {name=l275 lab=YN}
C {devices/lab_pin.sym} 1180 1420 0 1 {name=l276 lab=xp5}
C {devices/lab_pin.sym} 1180 1390 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1390 0 0 {name=MSU2F W=0.45 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 1360 0 1 {name=l278 lab=xp5}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l279 lab=YN}
C {devices/lab_pin.sym} 1440 1420 0 1 {name=l280 lab=XN}
C {devices/lab_pin.sym} 1440 1390 0 1 {name=l281 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 1540 0 0 {name=MSU3 W=0.55 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1510 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} -420 1540 0 0 {name=l283 lab=XN}
C {devices/lab_pin.sym} -380 1570 0 1 {name=l284 lab=YN}
C {devices/lab_pin.sym} -380 1540 0 1 {name=l285 lab=VDD}
T {MSU3,4: inverter XN to YN, NMOS-skewed (MSU4 1/0.5): at power-up its leakage holds YN low, MSU2 on, so the latch sets even at ss, 125 C with R and C low on a slow ramp} -440 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 1540 0 0 {name=MSU4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 1510 0 1 {name=l286 lab=YN}
C {devices/lab_pin.sym} -160 1540 0 0 {name=l287 lab=XN}
C {devices/lab_pin.sym} -120 1570 0 1 {name=l288 lab=VSS}
C {devices/lab_pin.sym} -120 1540 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1540 0 0 {name=MSU5 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 1510 0 1 {name=l290 lab=VBP}
C {devices/lab_pin.sym} 100 1540 0 0 {name=l291 lab=XN}
C {devices/lab_pin.sym} 140 1570 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 140 1540 0 1 {name=l293 lab=VSS}
T {MSU5-7: pull VBP, VBT, VCAS} 80 1585 0 0 0.18 0.18 {}
T {down while XN is high} 80 1599 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1540 0 0 {name=MSU6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1510 0 1 {name=l294 lab=VBT}
C {devices/lab_pin.sym} 360 1540 0 0 {name=l295 lab=XN}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=MSU7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l298 lab=VCAS}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l299 lab=XN}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 1690 0 0 {name=MSU8 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1660 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} -420 1690 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} -380 1720 0 1 {name=l304 lab=XN}
C {devices/lab_pin.sym} -380 1690 0 1 {name=l305 lab=VDD}
T {MSU8: off PMOS: its leakage re-arms} -440 1735 0 0 0.18 0.18 {}
T {the latch should the core stop} -440 1749 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 1690 0 0 {name=CSX model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 1660 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} -140 1720 0 1 {name=l307 lab=XN}
T {CSX, CSY: ~110 fF MIM each, set the} -180 1735 0 0 0.18 0.18 {}
T {latch to start on a fast supply ramp} -180 1749 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1690 0 0 {name=CSY model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1660 0 1 {name=l308 lab=YN}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1160 60 0 0 {name=QD1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l400 lab=VSS}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l401 lab=VSS}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l402 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1420 60 0 0 {name=QD2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l404 lab=VSS}
C {devices/lab_pin.sym} 1440 90 0 1 {name=l405 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1680 60 0 0 {name=QD3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 650 0 0 {name=RD1 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 620 0 1 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 1680 680 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1660 650 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1940 650 0 0 {name=RD2 W=0.69 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 620 0 1 {name=l412 lab=VSS}
C {devices/lab_pin.sym} 1940 680 0 1 {name=l413 lab=VSS}
C {devices/lab_pin.sym} 1920 650 0 0 {name=l414 lab=VSS}
T {RD1,2: dummy units at the ends of the} 1640 695 0 0 0.18 0.18 {}
T {resistor array, every terminal on VSS} 1640 709 0 0 0.18 0.18 {}
