v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_kdist: I_R, I_C from PTAT and CTAT units, TC1 trim, bias outputs, EN} -400 -700 0 0 0.50 0.50 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=VBT}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=VCAS}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=TC1[4]}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=TC1[3]}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=TC1[2]}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=TC1[1]}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=TC1[0]}
C {devices/opin.sym} -600 -160 0 0 {name=p12 lab=IR}
C {devices/opin.sym} -600 -120 0 0 {name=p13 lab=IC}
C {devices/opin.sym} -600 -80 0 0 {name=p14 lab=IB_INT}
C {devices/opin.sym} -600 -40 0 0 {name=p15 lab=IB_V2I}
T {A unit is a copy of the sibtick_gen unit: lvt PMOS 2/8 at VBP (I_P/4 ~0.56 uA) or VBT (I_T/4), then an lvt cascode 2/2 a unit at VCAS, as in the generator.} -400 -675 0 0 0.25 0.25 {}
T {EN steers each cascode drain between its output and VSS: the units never leave saturation, so EN moves no gate charge on VBP, VBT (settles in ns, costs} -400 -660 0 0 0.25 0.25 {}
T {the outputs current in standby; switching the units off instead kicked VBP by 36 mV and took microseconds). Counts from scripts/kfit.tcl (gen_temp runs with sibtick_rc's R0, C0(T) at each corner's code, the IC term):} -400 -645 0 0 0.25 0.25 {}
T {I_R = 6 I_P/4 + 64 I_T/4 ~40 uA;  I_C = 9.5 I_P/4 + 58.375 I_T/4 + TC1 trim (code 16 typical, TC2 4) ~40 uA;  I_C/I_R = 1.000 at 27 C tt.} -400 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -520 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -380 -490 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l4 lab=VDD}
T {MI1,2: ENB = not EN} -440 -475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -520 0 0 {name=MI2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -550 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -160 -520 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -120 -490 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -120 -520 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 -520 0 0 {name=MI3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -550 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 100 -520 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 140 -490 0 1 {name=l11 lab=ENI}
C {devices/lab_pin.sym} 140 -520 0 1 {name=l12 lab=VDD}
T {MI3,4: ENI = EN, buffered} 80 -475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -520 0 0 {name=MI4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -550 0 1 {name=l13 lab=ENI}
C {devices/lab_pin.sym} 360 -520 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 400 -490 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -520 0 0 {name=MIP0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -550 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l18 lab=TC1[0]}
C {devices/lab_pin.sym} 660 -490 0 1 {name=l19 lab=TB0}
C {devices/lab_pin.sym} 660 -520 0 1 {name=l20 lab=VDD}
T {MIP/MIN: TB = not TC1,} 600 -475 0 0 0.18 0.18 {}
T {gates of the PMOS bit switches} 600 -461 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=MIP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l22 lab=TC1[1]}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l23 lab=TB1}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -520 0 0 {name=MIP2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -550 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1140 -520 0 0 {name=l26 lab=TC1[2]}
C {devices/lab_pin.sym} 1180 -490 0 1 {name=l27 lab=TB2}
C {devices/lab_pin.sym} 1180 -520 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -520 0 0 {name=MIP3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -550 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l30 lab=TC1[3]}
C {devices/lab_pin.sym} 1440 -490 0 1 {name=l31 lab=TB3}
C {devices/lab_pin.sym} 1440 -520 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -520 0 0 {name=MIP4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -550 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1660 -520 0 0 {name=l34 lab=TC1[4]}
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l35 lab=TB4}
C {devices/lab_pin.sym} 1700 -520 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MIN0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l37 lab=TB0}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l38 lab=TC1[0]}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -400 0 0 {name=MIN1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -430 0 1 {name=l41 lab=TB1}
C {devices/lab_pin.sym} -160 -400 0 0 {name=l42 lab=TC1[1]}
C {devices/lab_pin.sym} -120 -370 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} -120 -400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -400 0 0 {name=MIN2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -430 0 1 {name=l45 lab=TB2}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l46 lab=TC1[2]}
C {devices/lab_pin.sym} 140 -370 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 140 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -400 0 0 {name=MIN3 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l49 lab=TB3}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l50 lab=TC1[3]}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -400 0 0 {name=MIN4 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l53 lab=TB4}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l54 lab=TC1[4]}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l56 lab=VSS}
T {I_R} -400 -300 0 0 0.40 0.40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -250 0 0 {name=MRP W=2 L=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -280 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l59 lab=r1}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l60 lab=VDD}
T {MRP: 6 PTAT units (K_RP)} -440 -205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -250 0 0 {name=MRC W=2 L=8 nf=1 mult=64 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -280 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -160 -250 0 0 {name=l62 lab=VBT}
C {devices/lab_pin.sym} -120 -220 0 1 {name=l63 lab=r1}
C {devices/lab_pin.sym} -120 -250 0 1 {name=l64 lab=VDD}
T {MRC: 64 CTAT units (K_RC)} -180 -205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -250 0 0 {name=MRK W=2 L=2 nf=1 mult=70 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l65 lab=r2}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l66 lab=VCAS}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l67 lab=r1}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l68 lab=VDD}
T {MRK: cascode, 70 x 2/2} 80 -205 0 0 0.18 0.18 {}
T {(a unit each): Rout > 80 MOhm} 80 -191 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -250 0 0 {name=MRO W=2 L=0.15 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l69 lab=r2}
C {devices/lab_pin.sym} 360 -250 0 0 {name=l70 lab=ENI}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l71 lab=IR}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l72 lab=VSS}
T {MRO: output switch 5 x 2/0.15,} 340 -205 0 0 0.18 0.18 {}
T {~0.2 kOhm: 8 mV at 40 uA} 340 -191 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -250 0 0 {name=MRD W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l73 lab=r2}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l76 lab=VSS}
T {MRD: dump to VSS while EN low} 600 -205 0 0 0.18 0.18 {}
T {I_C} -400 -100 0 0 0.40 0.40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -50 0 0 {name=MCP W=2 L=8 nf=1 mult=9 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l78 lab=VBP}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l79 lab=c1}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l80 lab=VDD}
T {MCP: 9 PTAT units (K_CP, fixed)} -440 -5 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -50 0 0 {name=MCH1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -80 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -160 -50 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} -120 -20 0 1 {name=l83 lab=ch}
C {devices/lab_pin.sym} -120 -50 0 1 {name=l84 lab=VDD}
T {MCH1,2: 1/2 PTAT unit} -180 -5 0 0 0.18 0.18 {}
T {(two units in series)} -180 9 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -50 0 0 {name=MCH2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l85 lab=ch}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l86 lab=VBP}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l87 lab=c1}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -50 0 0 {name=MCE1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l90 lab=VBT}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l91 lab=ce1}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l92 lab=VDD}
T {MCE1-8: 1/8 CTAT unit} 340 -5 0 0 0.18 0.18 {}
T {(eight units in series)} 340 9 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -50 0 0 {name=MCE2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l93 lab=ce1}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l94 lab=VBT}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l95 lab=ce2}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -50 0 0 {name=MCE3 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l97 lab=ce2}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l98 lab=VBT}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l99 lab=ce3}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -50 0 0 {name=MCE4 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l101 lab=ce3}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l102 lab=VBT}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l103 lab=ce4}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -50 0 0 {name=MCE5 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=l900 lab=ce4}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l901 lab=VBT}
C {devices/lab_pin.sym} 1440 -20 0 1 {name=l902 lab=ce5}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l903 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -50 0 0 {name=MCE6 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l904 lab=ce5}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l905 lab=VBT}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l906 lab=ce6}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l907 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -50 0 0 {name=MCE7 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1960 -80 0 1 {name=l908 lab=ce6}
C {devices/lab_pin.sym} 1920 -50 0 0 {name=l909 lab=VBT}
C {devices/lab_pin.sym} 1960 -20 0 1 {name=l910 lab=ce7}
C {devices/lab_pin.sym} 1960 -50 0 1 {name=l911 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -50 0 0 {name=MCE8 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l912 lab=ce7}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l913 lab=VBT}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l914 lab=c1}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l915 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 100 0 0 {name=MCC W=2 L=8 nf=1 mult=58 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 70 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -420 100 0 0 {name=l106 lab=VBT}
C {devices/lab_pin.sym} -380 130 0 1 {name=l107 lab=c1}
C {devices/lab_pin.sym} -380 100 0 1 {name=l108 lab=VDD}
T {MCC: 58 CTAT units (K_CC)} -440 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 100 0 0 {name=MCT1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 70 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -160 100 0 0 {name=l110 lab=VBT}
C {devices/lab_pin.sym} -120 130 0 1 {name=l111 lab=ct1}
C {devices/lab_pin.sym} -120 100 0 1 {name=l112 lab=VDD}
T {MCT1-4: 1/4 CTAT unit, sets} -180 145 0 0 0.18 0.18 {}
T {I_C/I_R = 1.000 at 27 C} -180 159 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 100 0 0 {name=MCT2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 70 0 1 {name=l113 lab=ct1}
C {devices/lab_pin.sym} 100 100 0 0 {name=l114 lab=VBT}
C {devices/lab_pin.sym} 140 130 0 1 {name=l115 lab=ct2}
C {devices/lab_pin.sym} 140 100 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 100 0 0 {name=MCT3 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 70 0 1 {name=l117 lab=ct2}
C {devices/lab_pin.sym} 360 100 0 0 {name=l118 lab=VBT}
C {devices/lab_pin.sym} 400 130 0 1 {name=l119 lab=ct3}
C {devices/lab_pin.sym} 400 100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=MCT4 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 70 0 1 {name=l121 lab=ct3}
C {devices/lab_pin.sym} 620 100 0 0 {name=l122 lab=VBT}
C {devices/lab_pin.sym} 660 130 0 1 {name=l123 lab=c1}
C {devices/lab_pin.sym} 660 100 0 1 {name=l124 lab=VDD}
T {TC1 trim: PTAT bits of 1, 2, 4, 8, 16 x lvt 0.65/20 (0.137 unit, 10.5 ppm/K a step, -173/+152 ppm/K from code 16), into I_C when TC1[i] is high} -400 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 250 0 0 {name=MTR0 W=0.65 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 220 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} -420 250 0 0 {name=l126 lab=VBP}
C {devices/lab_pin.sym} -380 280 0 1 {name=l127 lab=tr0}
C {devices/lab_pin.sym} -380 250 0 1 {name=l128 lab=VDD}
T {MTR0-4: 0.65/20 = 0.137 unit} -440 295 0 0 0.18 0.18 {}
T {(+-4.5% over process)} -440 309 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 250 0 0 {name=MTR1 W=0.65 L=20 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 220 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -160 250 0 0 {name=l130 lab=VBP}
C {devices/lab_pin.sym} -120 280 0 1 {name=l131 lab=tr1}
C {devices/lab_pin.sym} -120 250 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 250 0 0 {name=MTR2 W=0.65 L=20 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 220 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 100 250 0 0 {name=l134 lab=VBP}
C {devices/lab_pin.sym} 140 280 0 1 {name=l135 lab=tr2}
C {devices/lab_pin.sym} 140 250 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 250 0 0 {name=MTR3 W=0.65 L=20 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 220 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 360 250 0 0 {name=l138 lab=VBP}
C {devices/lab_pin.sym} 400 280 0 1 {name=l139 lab=tr3}
C {devices/lab_pin.sym} 400 250 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 250 0 0 {name=MTR4 W=0.65 L=20 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 220 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 620 250 0 0 {name=l142 lab=VBP}
C {devices/lab_pin.sym} 660 280 0 1 {name=l143 lab=tr4}
C {devices/lab_pin.sym} 660 250 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MTS0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 370 0 1 {name=l145 lab=c1}
C {devices/lab_pin.sym} -420 400 0 0 {name=l146 lab=TB0}
C {devices/lab_pin.sym} -380 430 0 1 {name=l147 lab=tr0}
C {devices/lab_pin.sym} -380 400 0 1 {name=l148 lab=VDD}
T {MTS0-4: bit switches, standard-Vt} -440 445 0 0 0.18 0.18 {}
T {PMOS: an lvt switch leaks ~0.1 uA} -440 459 0 0 0.18 0.18 {}
T {at 125 C, more than the LSB} -440 473 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 400 0 0 {name=MTS1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 370 0 1 {name=l149 lab=c1}
C {devices/lab_pin.sym} -160 400 0 0 {name=l150 lab=TB1}
C {devices/lab_pin.sym} -120 430 0 1 {name=l151 lab=tr1}
C {devices/lab_pin.sym} -120 400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 400 0 0 {name=MTS2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 370 0 1 {name=l153 lab=c1}
C {devices/lab_pin.sym} 100 400 0 0 {name=l154 lab=TB2}
C {devices/lab_pin.sym} 140 430 0 1 {name=l155 lab=tr2}
C {devices/lab_pin.sym} 140 400 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 400 0 0 {name=MTS3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 370 0 1 {name=l157 lab=c1}
C {devices/lab_pin.sym} 360 400 0 0 {name=l158 lab=TB3}
C {devices/lab_pin.sym} 400 430 0 1 {name=l159 lab=tr3}
C {devices/lab_pin.sym} 400 400 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MTS4 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 370 0 1 {name=l161 lab=c1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l162 lab=TB4}
C {devices/lab_pin.sym} 660 430 0 1 {name=l163 lab=tr4}
C {devices/lab_pin.sym} 660 400 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 550 0 0 {name=MCK W=2 L=2 nf=1 mult=70 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 520 0 1 {name=l165 lab=c2}
C {devices/lab_pin.sym} -420 550 0 0 {name=l166 lab=VCAS}
C {devices/lab_pin.sym} -380 580 0 1 {name=l167 lab=c1}
C {devices/lab_pin.sym} -380 550 0 1 {name=l168 lab=VDD}
T {MCK: cascode, 70 x 2/2} -440 595 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 550 0 0 {name=MCO W=2 L=0.15 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 520 0 1 {name=l169 lab=c2}
C {devices/lab_pin.sym} -160 550 0 0 {name=l170 lab=ENI}
C {devices/lab_pin.sym} -120 580 0 1 {name=l171 lab=IC}
C {devices/lab_pin.sym} -120 550 0 1 {name=l172 lab=VSS}
T {MCO: output switch} -180 595 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 550 0 0 {name=MCD W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 520 0 1 {name=l173 lab=c2}
C {devices/lab_pin.sym} 100 550 0 0 {name=l174 lab=ENB}
C {devices/lab_pin.sym} 140 580 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 140 550 0 1 {name=l176 lab=VSS}
T {MCD: dump} 80 595 0 0 0.18 0.18 {}
T {IB_INT (a copy of I_P) and IB_V2I (a copy of I_T), 4 units each, into the receivers' NMOS diodes} -400 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 750 0 0 {name=MBP W=2 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 720 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} -420 750 0 0 {name=l178 lab=VBP}
C {devices/lab_pin.sym} -380 780 0 1 {name=l179 lab=b1}
C {devices/lab_pin.sym} -380 750 0 1 {name=l180 lab=VDD}
T {MBP: 4 PTAT units, 2.26 uA} -440 795 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 750 0 0 {name=MBPK W=2 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 720 0 1 {name=l181 lab=b2}
C {devices/lab_pin.sym} -160 750 0 0 {name=l182 lab=VCAS}
C {devices/lab_pin.sym} -120 780 0 1 {name=l183 lab=b1}
C {devices/lab_pin.sym} -120 750 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 750 0 0 {name=MBPN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 720 0 1 {name=l185 lab=b2}
C {devices/lab_pin.sym} 100 750 0 0 {name=l186 lab=ENI}
C {devices/lab_pin.sym} 140 780 0 1 {name=l187 lab=IB_INT}
C {devices/lab_pin.sym} 140 750 0 1 {name=l188 lab=VSS}
T {MBPN, MBPP: transmission gate,} 80 795 0 0 0.18 0.18 {}
T {IB nodes sit at 0.4-1.2 V} 80 809 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 750 0 0 {name=MBPP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 720 0 1 {name=l189 lab=IB_INT}
C {devices/lab_pin.sym} 360 750 0 0 {name=l190 lab=ENB}
C {devices/lab_pin.sym} 400 780 0 1 {name=l191 lab=b2}
C {devices/lab_pin.sym} 400 750 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 750 0 0 {name=MBPD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 720 0 1 {name=l193 lab=b2}
C {devices/lab_pin.sym} 620 750 0 0 {name=l194 lab=ENB}
C {devices/lab_pin.sym} 660 780 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 660 750 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=MBT W=2 L=8 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 720 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 880 750 0 0 {name=l198 lab=VBT}
C {devices/lab_pin.sym} 920 780 0 1 {name=l199 lab=b3}
C {devices/lab_pin.sym} 920 750 0 1 {name=l200 lab=VDD}
T {MBT: 4 CTAT units, 2.3 uA} 860 795 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 900 0 0 {name=MBTK W=2 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 870 0 1 {name=l201 lab=b4}
C {devices/lab_pin.sym} -420 900 0 0 {name=l202 lab=VCAS}
C {devices/lab_pin.sym} -380 930 0 1 {name=l203 lab=b3}
C {devices/lab_pin.sym} -380 900 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 900 0 0 {name=MBTN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 870 0 1 {name=l205 lab=b4}
C {devices/lab_pin.sym} -160 900 0 0 {name=l206 lab=ENI}
C {devices/lab_pin.sym} -120 930 0 1 {name=l207 lab=IB_V2I}
C {devices/lab_pin.sym} -120 900 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 900 0 0 {name=MBTP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 870 0 1 {name=l209 lab=IB_V2I}
C {devices/lab_pin.sym} 100 900 0 0 {name=l210 lab=ENB}
C {devices/lab_pin.sym} 140 930 0 1 {name=l211 lab=b4}
C {devices/lab_pin.sym} 140 900 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 900 0 0 {name=MBTD W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 870 0 1 {name=l213 lab=b4}
C {devices/lab_pin.sym} 360 900 0 0 {name=l214 lab=ENB}
C {devices/lab_pin.sym} 400 930 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 400 900 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MUD W=2 L=8 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 920 130 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 920 100 0 1 {name=l220 lab=VDD}
T {MUD: dummy units, every terminal on VDD:} 860 145 0 0 0.18 0.18 {}
T {the unit array's end rows (2 x 7) and its} 860 159 0 0 0.18 0.18 {}
T {2 spare positions (middle row)} 860 173 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MTRD W=0.65 L=20 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 220 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 920 280 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 920 250 0 1 {name=l224 lab=VDD}
T {MTRD: dummies at the ends of the} 860 295 0 0 0.18 0.18 {}
T {trim column, every terminal on VDD} 860 309 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 550 0 0 {name=MKD W=2 L=2 nf=1 mult=27 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 520 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 360 550 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 400 580 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 400 550 0 1 {name=l228 lab=VDD}
T {MKD: dummy cascodes, every terminal on VDD:} 340 595 0 0 0.18 0.18 {}
T {end rows (2 x 7), beside the 11 inner stack} 340 609 0 0 0.18 0.18 {}
T {units and the 2 spare units} 340 623 0 0 0.18 0.18 {}
