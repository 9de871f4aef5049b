v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_c0: C0, a fixed part and a 9-bit binary array of one 2.0 um MIM unit} -600 -1000 0 0 0.5 0.5 {}
T {Top plates (c0, capm) on VC; bottom plates (c1, met3) to VSS by a transmission gate per unit when
the bit is set, floating when it is clear. Bit i = 2^i units with 2^i unit switches and 2^i tie-sized
devices, so the off-state parasitic C_p stays binary. Ties, max(1, 2^i/16) of them a bit, ground the
bit's bottom plates in every PHI_DSCH (no memory of a bit cleared at high V_C); the other tie-sized
devices have their gate on VSS and are there for their junctions alone. CODE pins are static levels.} -600 -950 0 0 0.3 0.3 {}
C {devices/iopin.sym} -580 -820 0 0 {name=p1 lab=VC}
C {devices/iopin.sym} -580 -790 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -580 -760 0 0 {name=p3 lab=VDD}
C {devices/ipin.sym} -580 -730 0 0 {name=p4 lab=PHI_DSCH}
C {devices/ipin.sym} -580 -700 0 0 {name=p5 lab=CODE[8:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -600 0 0 {name=CF1 model=cap_mim_m3_1 W=20.85 L=20.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -630 0 1 {name=l1 lab=VC}
C {devices/lab_pin.sym} -300 -570 0 1 {name=l2 lab=VSS}
T {fixed part: 4 plates 20.85 x 20.85 um (~882 fF each),
large so that dW moves them < 1%: they spread with Ca alone (+-11.5%)} -240 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -600 0 0 {name=CF2 model=cap_mim_m3_1 W=20.85 L=20.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -630 0 1 {name=l3 lab=VC}
C {devices/lab_pin.sym} -140 -570 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -600 0 0 {name=CF3 model=cap_mim_m3_1 W=20.85 L=20.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l5 lab=VC}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -600 0 0 {name=CF4 model=cap_mim_m3_1 W=20.85 L=20.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l7 lab=VC}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l8 lab=VSS}
C {devices/capa.sym} 400 -600 0 0 {name=CWVC m=1 value=5f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l9 lab=VC}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l10 lab=VSS}
T {estimated wire load} 440 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -350 0 0 {name=CU0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -380 0 1 {name=l11 lab=VC}
C {devices/lab_pin.sym} -300 -320 0 1 {name=l12 lab=B0}
T {unit 2.0 x 2.0 um, 9.245 fF: the law C = Ca*(W+dW)*(L+dW) spreads it +21.6/-18.7%,
the same for every bit; each unit is its own instance (own mismatch draw)} -240 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -350 0 0 {name=MN0 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -380 0 1 {name=l13 lab=B0}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l15 lab=CF[0]}
C {devices/lab_pin.sym} -80 -350 0 1 {name=l16 lab=VSS}
T {TG NMOS, 0.42/0.3 a unit (~6 kOhm x 9.2 fF settles in ps); L 0.3 leaks a third of L 0.15
at 125 C off the floating plate; its junction is most of C_p} -40 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l18 lab=B0}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l19 lab=CB0}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l20 lab=VDD}
T {TG PMOS, minimum: with both ends near VSS it conducts little; its n-well junction is in C_p} 160 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MT0 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l21 lab=B0}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l23 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l24 lab=VSS}
T {tie, 0.42/0.3 x max(1, 2^i/16), 35 in all: with MDS of sibtick_rc the off plates settle to 14 ppm
of V_C in a 12.5 ns PHI_DSCH (71 ppm at ss, -40 C); their channel charge, kicked onto the plates
as they open, is drained while sibtick_rc still holds VC} 360 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -390 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l26 lab=CB0}
C {devices/lab_pin.sym} 480 -390 0 0 {name=l27 lab=CF[0]}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l28 lab=VDD}
T {gate complement for the TG, minimum inverter (static)} 560 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -290 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l29 lab=CB0}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 480 -290 0 0 {name=l31 lab=CF[0]}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 750 -350 0 0 {name=CWB0 m=1 value=0.3f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 -380 0 1 {name=l33 lab=B0}
C {devices/lab_pin.sym} 750 -320 0 1 {name=l34 lab=VSS}
T {estimated wire load: met3 bottom plates and straps, 0.3 fF a unit} 790 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -150 0 0 {name=CU1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l35 lab=VC}
C {devices/lab_pin.sym} -300 -120 0 1 {name=l36 lab=B1}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=MN1 W=0.42 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l37 lab=B1}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l39 lab=CF[1]}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l42 lab=B1}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l43 lab=CB1}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MT1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l45 lab=B1}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l47 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MTD1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l49 lab=B1}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l52 lab=VSS}
T {2^i less the ties: tie-sized devices, gate on VSS: with the tie they make the tie junction binary
(2^i a bit), so the weights stay binary; no gate load, no charge} 360 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -190 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l54 lab=CB1}
C {devices/lab_pin.sym} 480 -190 0 0 {name=l55 lab=CF[1]}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -90 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l57 lab=CB1}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l59 lab=CF[1]}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 750 -150 0 0 {name=CWB1 m=1 value=0.6f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 -180 0 1 {name=l61 lab=B1}
C {devices/lab_pin.sym} 750 -120 0 1 {name=l62 lab=VSS}
T {estimated wire load} 790 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 50 0 0 {name=CU2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 20 0 1 {name=l63 lab=VC}
C {devices/lab_pin.sym} -300 80 0 1 {name=l64 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} -100 50 0 0 {name=MN2 W=0.42 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 20 0 1 {name=l65 lab=B2}
C {devices/lab_pin.sym} -80 80 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -120 50 0 0 {name=l67 lab=CF[2]}
C {devices/lab_pin.sym} -80 50 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 50 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 20 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 120 80 0 1 {name=l70 lab=B2}
C {devices/lab_pin.sym} 80 50 0 0 {name=l71 lab=CB2}
C {devices/lab_pin.sym} 120 50 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MT2 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 20 0 1 {name=l73 lab=B2}
C {devices/lab_pin.sym} 320 80 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l75 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 50 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MTD2 W=0.42 L=0.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l77 lab=B2}
C {devices/lab_pin.sym} 320 180 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 280 150 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 10 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 520 40 0 1 {name=l82 lab=CB2}
C {devices/lab_pin.sym} 480 10 0 0 {name=l83 lab=CF[2]}
C {devices/lab_pin.sym} 520 10 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 110 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 80 0 1 {name=l85 lab=CB2}
C {devices/lab_pin.sym} 520 140 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 480 110 0 0 {name=l87 lab=CF[2]}
C {devices/lab_pin.sym} 520 110 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 750 50 0 0 {name=CWB2 m=1 value=1.2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 20 0 1 {name=l89 lab=B2}
C {devices/lab_pin.sym} 750 80 0 1 {name=l90 lab=VSS}
T {estimated wire load} 790 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 250 0 0 {name=CU3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 220 0 1 {name=l91 lab=VC}
C {devices/lab_pin.sym} -300 280 0 1 {name=l92 lab=B3}
C {sky130_fd_pr/nfet_01v8.sym} -100 250 0 0 {name=MN3 W=0.42 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 220 0 1 {name=l93 lab=B3}
C {devices/lab_pin.sym} -80 280 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} -120 250 0 0 {name=l95 lab=CF[3]}
C {devices/lab_pin.sym} -80 250 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 220 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 120 280 0 1 {name=l98 lab=B3}
C {devices/lab_pin.sym} 80 250 0 0 {name=l99 lab=CB3}
C {devices/lab_pin.sym} 120 250 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MT3 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 220 0 1 {name=l101 lab=B3}
C {devices/lab_pin.sym} 320 280 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 280 250 0 0 {name=l103 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 250 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MTD3 W=0.42 L=0.3 nf=1 mult=7 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 320 0 1 {name=l105 lab=B3}
C {devices/lab_pin.sym} 320 380 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 280 350 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 320 350 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 210 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 180 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 520 240 0 1 {name=l110 lab=CB3}
C {devices/lab_pin.sym} 480 210 0 0 {name=l111 lab=CF[3]}
C {devices/lab_pin.sym} 520 210 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 310 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 280 0 1 {name=l113 lab=CB3}
C {devices/lab_pin.sym} 520 340 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 480 310 0 0 {name=l115 lab=CF[3]}
C {devices/lab_pin.sym} 520 310 0 1 {name=l116 lab=VSS}
C {devices/capa.sym} 750 250 0 0 {name=CWB3 m=1 value=2.4f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 220 0 1 {name=l117 lab=B3}
C {devices/lab_pin.sym} 750 280 0 1 {name=l118 lab=VSS}
T {estimated wire load} 790 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=CU4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 420 0 1 {name=l119 lab=VC}
C {devices/lab_pin.sym} -300 480 0 1 {name=l120 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} -100 450 0 0 {name=MN4 W=0.42 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 420 0 1 {name=l121 lab=B4}
C {devices/lab_pin.sym} -80 480 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} -120 450 0 0 {name=l123 lab=CF[4]}
C {devices/lab_pin.sym} -80 450 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 450 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 420 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 120 480 0 1 {name=l126 lab=B4}
C {devices/lab_pin.sym} 80 450 0 0 {name=l127 lab=CB4}
C {devices/lab_pin.sym} 120 450 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MT4 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 420 0 1 {name=l129 lab=B4}
C {devices/lab_pin.sym} 320 480 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 280 450 0 0 {name=l131 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 450 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MTD4 W=0.42 L=0.3 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 520 0 1 {name=l133 lab=B4}
C {devices/lab_pin.sym} 320 580 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 280 550 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 320 550 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 410 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 380 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 520 440 0 1 {name=l138 lab=CB4}
C {devices/lab_pin.sym} 480 410 0 0 {name=l139 lab=CF[4]}
C {devices/lab_pin.sym} 520 410 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 510 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 480 0 1 {name=l141 lab=CB4}
C {devices/lab_pin.sym} 520 540 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 480 510 0 0 {name=l143 lab=CF[4]}
C {devices/lab_pin.sym} 520 510 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 750 450 0 0 {name=CWB4 m=1 value=4.8f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 420 0 1 {name=l145 lab=B4}
C {devices/lab_pin.sym} 750 480 0 1 {name=l146 lab=VSS}
T {estimated wire load} 790 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 650 0 0 {name=CU5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 620 0 1 {name=l147 lab=VC}
C {devices/lab_pin.sym} -300 680 0 1 {name=l148 lab=B5}
C {sky130_fd_pr/nfet_01v8.sym} -100 650 0 0 {name=MN5 W=0.42 L=0.3 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 620 0 1 {name=l149 lab=B5}
C {devices/lab_pin.sym} -80 680 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} -120 650 0 0 {name=l151 lab=CF[5]}
C {devices/lab_pin.sym} -80 650 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 620 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 120 680 0 1 {name=l154 lab=B5}
C {devices/lab_pin.sym} 80 650 0 0 {name=l155 lab=CB5}
C {devices/lab_pin.sym} 120 650 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MT5 W=0.42 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 1 {name=l157 lab=B5}
C {devices/lab_pin.sym} 320 680 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 280 650 0 0 {name=l159 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 650 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MTD5 W=0.42 L=0.3 nf=1 mult=30 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 720 0 1 {name=l161 lab=B5}
C {devices/lab_pin.sym} 320 780 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 280 750 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 610 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 580 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 520 640 0 1 {name=l166 lab=CB5}
C {devices/lab_pin.sym} 480 610 0 0 {name=l167 lab=CF[5]}
C {devices/lab_pin.sym} 520 610 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 710 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 680 0 1 {name=l169 lab=CB5}
C {devices/lab_pin.sym} 520 740 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 480 710 0 0 {name=l171 lab=CF[5]}
C {devices/lab_pin.sym} 520 710 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 750 650 0 0 {name=CWB5 m=1 value=9.6f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 620 0 1 {name=l173 lab=B5}
C {devices/lab_pin.sym} 750 680 0 1 {name=l174 lab=VSS}
T {estimated wire load} 790 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 850 0 0 {name=CU6[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 820 0 1 {name=l175 lab=VC}
C {devices/lab_pin.sym} -300 880 0 1 {name=l176 lab=B6}
C {sky130_fd_pr/nfet_01v8.sym} -100 850 0 0 {name=MN6 W=0.42 L=0.3 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 820 0 1 {name=l177 lab=B6}
C {devices/lab_pin.sym} -80 880 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} -120 850 0 0 {name=l179 lab=CF[6]}
C {devices/lab_pin.sym} -80 850 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 850 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=64 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 820 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 120 880 0 1 {name=l182 lab=B6}
C {devices/lab_pin.sym} 80 850 0 0 {name=l183 lab=CB6}
C {devices/lab_pin.sym} 120 850 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MT6 W=0.42 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 820 0 1 {name=l185 lab=B6}
C {devices/lab_pin.sym} 320 880 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 280 850 0 0 {name=l187 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 850 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MTD6 W=0.42 L=0.3 nf=1 mult=60 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 920 0 1 {name=l189 lab=B6}
C {devices/lab_pin.sym} 320 980 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 280 950 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 320 950 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 810 0 0 {name=MIP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 780 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 520 840 0 1 {name=l194 lab=CB6}
C {devices/lab_pin.sym} 480 810 0 0 {name=l195 lab=CF[6]}
C {devices/lab_pin.sym} 520 810 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 910 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 880 0 1 {name=l197 lab=CB6}
C {devices/lab_pin.sym} 520 940 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 480 910 0 0 {name=l199 lab=CF[6]}
C {devices/lab_pin.sym} 520 910 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 750 850 0 0 {name=CWB6 m=1 value=19.2f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 820 0 1 {name=l201 lab=B6}
C {devices/lab_pin.sym} 750 880 0 1 {name=l202 lab=VSS}
T {estimated wire load} 790 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1050 0 0 {name=CU7[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1020 0 1 {name=l203 lab=VC}
C {devices/lab_pin.sym} -300 1080 0 1 {name=l204 lab=B7}
C {sky130_fd_pr/nfet_01v8.sym} -100 1050 0 0 {name=MN7 W=0.42 L=0.3 nf=1 mult=128 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1020 0 1 {name=l205 lab=B7}
C {devices/lab_pin.sym} -80 1080 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} -120 1050 0 0 {name=l207 lab=CF[7]}
C {devices/lab_pin.sym} -80 1050 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1050 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=128 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l210 lab=B7}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l211 lab=CB7}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=MT7 W=0.42 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l213 lab=B7}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l215 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1150 0 0 {name=MTD7 W=0.42 L=0.3 nf=1 mult=120 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l217 lab=B7}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1010 0 0 {name=MIP7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 980 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l222 lab=CB7}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l223 lab=CF[7]}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1110 0 0 {name=MIN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l225 lab=CB7}
C {devices/lab_pin.sym} 520 1140 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 480 1110 0 0 {name=l227 lab=CF[7]}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l228 lab=VSS}
C {devices/capa.sym} 750 1050 0 0 {name=CWB7 m=1 value=38.4f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 1020 0 1 {name=l229 lab=B7}
C {devices/lab_pin.sym} 750 1080 0 1 {name=l230 lab=VSS}
T {estimated wire load} 790 1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1250 0 0 {name=CU8[255:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1220 0 1 {name=l231 lab=VC}
C {devices/lab_pin.sym} -300 1280 0 1 {name=l232 lab=B8}
C {sky130_fd_pr/nfet_01v8.sym} -100 1250 0 0 {name=MN8 W=0.42 L=0.3 nf=1 mult=256 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 1220 0 1 {name=l233 lab=B8}
C {devices/lab_pin.sym} -80 1280 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} -120 1250 0 0 {name=l235 lab=CF[8]}
C {devices/lab_pin.sym} -80 1250 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1250 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=256 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l238 lab=B8}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l239 lab=CB8}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MT8 W=0.42 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l241 lab=B8}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l243 lab=PHI_DSCH}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1350 0 0 {name=MTD8 W=0.42 L=0.3 nf=1 mult=240 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l245 lab=B8}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1210 0 0 {name=MIP8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 520 1240 0 1 {name=l250 lab=CB8}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l251 lab=CF[8]}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1310 0 0 {name=MIN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l253 lab=CB8}
C {devices/lab_pin.sym} 520 1340 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 480 1310 0 0 {name=l255 lab=CF[8]}
C {devices/lab_pin.sym} 520 1310 0 1 {name=l256 lab=VSS}
C {devices/capa.sym} 750 1250 0 0 {name=CWB8 m=1 value=76.8f footprint=1206 device="estimated wire load"}
C {devices/lab_pin.sym} 750 1220 0 1 {name=l257 lab=B8}
C {devices/lab_pin.sym} 750 1280 0 1 {name=l258 lab=VSS}
T {estimated wire load} 790 1240 0 0 0.25 0.25 {}
T {CODE is taken in during PHI_DSCH only (one transmission gate a bit into the gate node CF[i],
which holds it for the rest of the frame and is refreshed in every PHI_DSCH; transparent while EN
is low, when PHI_DSCH is high). A code written in mid-frame would otherwise move C0 while I_C
charges it: a step landing in PHI_CH overshot 24% (step bench, tt). The gate node carries the bit's
switch gates (2^i units) and its inverter, so it holds far longer than a frame.} -1300 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -640 0 0 {name=MDBP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -670 0 1 {name=lq1 lab=VDD}
C {devices/lab_pin.sym} -1020 -640 0 0 {name=lq2 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 -610 0 1 {name=lq3 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -980 -640 0 1 {name=lq4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -540 0 0 {name=MDBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -570 0 1 {name=lq5 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -1020 -540 0 0 {name=lq6 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 -510 0 1 {name=lq7 lab=VSS}
C {devices/lab_pin.sym} -980 -540 0 1 {name=lq8 lab=VSS}
T {PHI_DSCH complement for the code gates, minimum inverter} -940 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -350 0 0 {name=MKN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -380 0 1 {name=lk9 lab=CODE[0]}
C {devices/lab_pin.sym} -1020 -350 0 0 {name=lk10 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 -320 0 1 {name=lk11 lab=CF[0]}
C {devices/lab_pin.sym} -980 -350 0 1 {name=lk12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 -350 0 0 {name=MKP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 -380 0 1 {name=lk13 lab=CODE[0]}
C {devices/lab_pin.sym} -870 -350 0 0 {name=lk14 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 -320 0 1 {name=lk15 lab=CF[0]}
C {devices/lab_pin.sym} -830 -350 0 1 {name=lk16 lab=VDD}
T {code gate, minimum transmission gate: the pin drives it through 1 kOhm; CF[8] (256 gates) settles in ~2 ns} -1200 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -150 0 0 {name=MKN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -180 0 1 {name=lk17 lab=CODE[1]}
C {devices/lab_pin.sym} -1020 -150 0 0 {name=lk18 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 -120 0 1 {name=lk19 lab=CF[1]}
C {devices/lab_pin.sym} -980 -150 0 1 {name=lk20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 -150 0 0 {name=MKP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 -180 0 1 {name=lk21 lab=CODE[1]}
C {devices/lab_pin.sym} -870 -150 0 0 {name=lk22 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 -120 0 1 {name=lk23 lab=CF[1]}
C {devices/lab_pin.sym} -830 -150 0 1 {name=lk24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 50 0 0 {name=MKN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 20 0 1 {name=lk25 lab=CODE[2]}
C {devices/lab_pin.sym} -1020 50 0 0 {name=lk26 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 80 0 1 {name=lk27 lab=CF[2]}
C {devices/lab_pin.sym} -980 50 0 1 {name=lk28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 50 0 0 {name=MKP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 20 0 1 {name=lk29 lab=CODE[2]}
C {devices/lab_pin.sym} -870 50 0 0 {name=lk30 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 80 0 1 {name=lk31 lab=CF[2]}
C {devices/lab_pin.sym} -830 50 0 1 {name=lk32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 250 0 0 {name=MKN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 220 0 1 {name=lk33 lab=CODE[3]}
C {devices/lab_pin.sym} -1020 250 0 0 {name=lk34 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 280 0 1 {name=lk35 lab=CF[3]}
C {devices/lab_pin.sym} -980 250 0 1 {name=lk36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 250 0 0 {name=MKP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 220 0 1 {name=lk37 lab=CODE[3]}
C {devices/lab_pin.sym} -870 250 0 0 {name=lk38 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 280 0 1 {name=lk39 lab=CF[3]}
C {devices/lab_pin.sym} -830 250 0 1 {name=lk40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 450 0 0 {name=MKN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 420 0 1 {name=lk41 lab=CODE[4]}
C {devices/lab_pin.sym} -1020 450 0 0 {name=lk42 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 480 0 1 {name=lk43 lab=CF[4]}
C {devices/lab_pin.sym} -980 450 0 1 {name=lk44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 450 0 0 {name=MKP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 420 0 1 {name=lk45 lab=CODE[4]}
C {devices/lab_pin.sym} -870 450 0 0 {name=lk46 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 480 0 1 {name=lk47 lab=CF[4]}
C {devices/lab_pin.sym} -830 450 0 1 {name=lk48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 650 0 0 {name=MKN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 620 0 1 {name=lk49 lab=CODE[5]}
C {devices/lab_pin.sym} -1020 650 0 0 {name=lk50 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 680 0 1 {name=lk51 lab=CF[5]}
C {devices/lab_pin.sym} -980 650 0 1 {name=lk52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 650 0 0 {name=MKP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 620 0 1 {name=lk53 lab=CODE[5]}
C {devices/lab_pin.sym} -870 650 0 0 {name=lk54 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 680 0 1 {name=lk55 lab=CF[5]}
C {devices/lab_pin.sym} -830 650 0 1 {name=lk56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 850 0 0 {name=MKN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 820 0 1 {name=lk57 lab=CODE[6]}
C {devices/lab_pin.sym} -1020 850 0 0 {name=lk58 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 880 0 1 {name=lk59 lab=CF[6]}
C {devices/lab_pin.sym} -980 850 0 1 {name=lk60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 850 0 0 {name=MKP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 820 0 1 {name=lk61 lab=CODE[6]}
C {devices/lab_pin.sym} -870 850 0 0 {name=lk62 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 880 0 1 {name=lk63 lab=CF[6]}
C {devices/lab_pin.sym} -830 850 0 1 {name=lk64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1050 0 0 {name=MKN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 1020 0 1 {name=lk65 lab=CODE[7]}
C {devices/lab_pin.sym} -1020 1050 0 0 {name=lk66 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 1080 0 1 {name=lk67 lab=CF[7]}
C {devices/lab_pin.sym} -980 1050 0 1 {name=lk68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 1050 0 0 {name=MKP7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 1020 0 1 {name=lk69 lab=CODE[7]}
C {devices/lab_pin.sym} -870 1050 0 0 {name=lk70 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 1080 0 1 {name=lk71 lab=CF[7]}
C {devices/lab_pin.sym} -830 1050 0 1 {name=lk72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1250 0 0 {name=MKN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 1220 0 1 {name=lk73 lab=CODE[8]}
C {devices/lab_pin.sym} -1020 1250 0 0 {name=lk74 lab=PHI_DSCH}
C {devices/lab_pin.sym} -980 1280 0 1 {name=lk75 lab=CF[8]}
C {devices/lab_pin.sym} -980 1250 0 1 {name=lk76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -850 1250 0 0 {name=MKP8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -830 1220 0 1 {name=lk77 lab=CODE[8]}
C {devices/lab_pin.sym} -870 1250 0 0 {name=lk78 lab=PHI_DSCHB}
C {devices/lab_pin.sym} -830 1280 0 1 {name=lk79 lab=CF[8]}
C {devices/lab_pin.sym} -830 1250 0 1 {name=lk80 lab=VDD}
