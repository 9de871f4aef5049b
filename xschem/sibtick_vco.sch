v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_vco: four differential current-starved stages with cross-coupled inverters, MIM-loaded; CK64 restored to CMOS} -400 -500 0 0 0.50 0.50 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IVCO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IVCO}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPD: 20/1 lvt diode the V-to-I sinks from: low VSG keeps IVCO >= 0.8 V at ss_cold; starve devices copy it 1:1} -60 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MPEN W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 30 0 1 {name=l5 lab=IVCO}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VDD}
T {MPEN: EN low: IVCO to VDD, starve devices off} 300 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPK W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 lab=OP4}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VDD}
T {MPK: EN low: forces one side of stage 4 high, so the ring starts differential} 660 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNFT W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=VSSR}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {MNFT: EN low: opens the ring NMOS foot, so no node has a DC path} 1020 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MS1 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=T1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=IVCO}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {MS1: starve source 1:1 of MPD; L=1 limits DIBL so the copy holds at ff_hot} -60 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=MPA1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 1 {name=l21 lab=ON1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l22 lab=ON4}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=T1}
C {devices/lab_pin.sym} 380 260 0 1 {name=l24 lab=VDD}
T {MPA1: 1/0.35 lvt: a switch, MS limits the current} 300 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNA1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l25 lab=ON1}
C {devices/lab_pin.sym} 700 260 0 0 {name=l26 lab=ON4}
C {devices/lab_pin.sym} 740 290 0 1 {name=l27 lab=VSSR}
C {devices/lab_pin.sym} 740 260 0 1 {name=l28 lab=VSS}
T {MNA1: 0.6/0.15: fall much faster than the starved rise} 660 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MPB1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l29 lab=OP1}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l30 lab=OP4}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l31 lab=T1}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MNB1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l33 lab=OP1}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l34 lab=OP4}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l35 lab=VSSR}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPXA1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=ON1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=OP1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=T1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=VDD}
T {MPXA1: latch at minimum size: weaker than the main pair} -60 410 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MNXA1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 490 0 1 {name=l41 lab=ON1}
C {devices/lab_pin.sym} 340 520 0 0 {name=l42 lab=OP1}
C {devices/lab_pin.sym} 380 550 0 1 {name=l43 lab=VSSR}
C {devices/lab_pin.sym} 380 520 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPXB1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 550 0 1 {name=l45 lab=OP1}
C {devices/lab_pin.sym} 700 520 0 0 {name=l46 lab=ON1}
C {devices/lab_pin.sym} 740 490 0 1 {name=l47 lab=T1}
C {devices/lab_pin.sym} 740 520 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MNXB1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l49 lab=OP1}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l50 lab=ON1}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l51 lab=VSSR}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 520 0 0 {name=CP1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 490 0 1 {name=l53 lab=OP1}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l54 lab=VSS}
T {CP1: 3x3 um MIM ~22 fF, about 60% of the node: f follows the MIM corner like C0} 1380 410 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 520 0 0 {name=CN1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l55 lab=ON1}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MS2 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l57 lab=T2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 lab=IVCO}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 lab=VDD}
T {MS2: starve source 1:1 of MPD; L=1 limits DIBL so the copy holds at ff_hot} -60 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 780 0 0 {name=MPA2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 810 0 1 {name=l61 lab=ON2}
C {devices/lab_pin.sym} 340 780 0 0 {name=l62 lab=OP1}
C {devices/lab_pin.sym} 380 750 0 1 {name=l63 lab=T2}
C {devices/lab_pin.sym} 380 780 0 1 {name=l64 lab=VDD}
T {MPA2: 1/0.35 lvt: a switch, MS limits the current} 300 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MNA2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 750 0 1 {name=l65 lab=ON2}
C {devices/lab_pin.sym} 700 780 0 0 {name=l66 lab=OP1}
C {devices/lab_pin.sym} 740 810 0 1 {name=l67 lab=VSSR}
C {devices/lab_pin.sym} 740 780 0 1 {name=l68 lab=VSS}
T {MNA2: 0.6/0.15: fall much faster than the starved rise} 660 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 780 0 0 {name=MPB2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l69 lab=OP2}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l70 lab=ON1}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l71 lab=T2}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=MNB2 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l73 lab=OP2}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l74 lab=ON1}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l75 lab=VSSR}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPXA2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l77 lab=ON2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l78 lab=OP2}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l79 lab=T2}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l80 lab=VDD}
T {MPXA2: latch at minimum size: weaker than the main pair} -60 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MNXA2 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l81 lab=ON2}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l82 lab=OP2}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l83 lab=VSSR}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1040 0 0 {name=MPXB2 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l85 lab=OP2}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l86 lab=ON2}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l87 lab=T2}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MNXB2 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l89 lab=OP2}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l90 lab=ON2}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l91 lab=VSSR}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1040 0 0 {name=CP2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1010 0 1 {name=l93 lab=OP2}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l94 lab=VSS}
T {CP2: 3x3 um MIM ~22 fF, about 60% of the node: f follows the MIM corner like C0} 1380 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1040 0 0 {name=CN2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l95 lab=ON2}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MS3 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l97 lab=T3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=IVCO}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l100 lab=VDD}
T {MS3: starve source 1:1 of MPD; L=1 limits DIBL so the copy holds at ff_hot} -60 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1300 0 0 {name=MPA3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l101 lab=ON3}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l102 lab=OP2}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l103 lab=T3}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l104 lab=VDD}
T {MPA3: 1/0.35 lvt: a switch, MS limits the current} 300 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MNA3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l105 lab=ON3}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l106 lab=OP2}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l107 lab=VSSR}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l108 lab=VSS}
T {MNA3: 0.6/0.15: fall much faster than the starved rise} 660 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1300 0 0 {name=MPB3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l109 lab=OP3}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l110 lab=ON2}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l111 lab=T3}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MNB3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l113 lab=OP3}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l114 lab=ON2}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l115 lab=VSSR}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPXA3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l117 lab=ON3}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l118 lab=OP3}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l119 lab=T3}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l120 lab=VDD}
T {MPXA3: latch at minimum size: weaker than the main pair} -60 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=MNXA3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l121 lab=ON3}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l122 lab=OP3}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l123 lab=VSSR}
C {devices/lab_pin.sym} 380 1560 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1560 0 0 {name=MPXB3 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l125 lab=OP3}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l126 lab=ON3}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l127 lab=T3}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=MNXB3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l129 lab=OP3}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l130 lab=ON3}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l131 lab=VSSR}
C {devices/lab_pin.sym} 1100 1560 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1560 0 0 {name=CP3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l133 lab=OP3}
C {devices/lab_pin.sym} 1440 1590 0 1 {name=l134 lab=VSS}
T {CP3: 3x3 um MIM ~22 fF, about 60% of the node: f follows the MIM corner like C0} 1380 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1560 0 0 {name=CN3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l135 lab=ON3}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MS4 W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l137 lab=T4}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l138 lab=IVCO}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l140 lab=VDD}
T {MS4: starve source 1:1 of MPD; L=1 limits DIBL so the copy holds at ff_hot} -60 1710 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1820 0 0 {name=MPA4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l141 lab=ON4}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l142 lab=OP3}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l143 lab=T4}
C {devices/lab_pin.sym} 380 1820 0 1 {name=l144 lab=VDD}
T {MPA4: 1/0.35 lvt: a switch, MS limits the current} 300 1710 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MNA4 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l145 lab=ON4}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l146 lab=OP3}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l147 lab=VSSR}
C {devices/lab_pin.sym} 740 1820 0 1 {name=l148 lab=VSS}
T {MNA4: 0.6/0.15: fall much faster than the starved rise} 660 1710 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1820 0 0 {name=MPB4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l149 lab=OP4}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l150 lab=ON3}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l151 lab=T4}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=MNB4 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l153 lab=OP4}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l154 lab=ON3}
C {devices/lab_pin.sym} 1460 1850 0 1 {name=l155 lab=VSSR}
C {devices/lab_pin.sym} 1460 1820 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MPXA4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l157 lab=ON4}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l158 lab=OP4}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l159 lab=T4}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l160 lab=VDD}
T {MPXA4: latch at minimum size: weaker than the main pair} -60 1970 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MNXA4 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 2050 0 1 {name=l161 lab=ON4}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l162 lab=OP4}
C {devices/lab_pin.sym} 380 2110 0 1 {name=l163 lab=VSSR}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2080 0 0 {name=MPXB4 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l165 lab=OP4}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l166 lab=ON4}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l167 lab=T4}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2080 0 0 {name=MNXB4 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 2050 0 1 {name=l169 lab=OP4}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l170 lab=ON4}
C {devices/lab_pin.sym} 1100 2110 0 1 {name=l171 lab=VSSR}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2080 0 0 {name=CP4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 2050 0 1 {name=l173 lab=OP4}
C {devices/lab_pin.sym} 1440 2110 0 1 {name=l174 lab=VSS}
T {CP4: 3x3 um MIM ~22 fF, about 60% of the node: f follows the MIM corner like C0} 1380 1970 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2080 0 0 {name=CN4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=l175 lab=ON4}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l177 lab=X1}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l178 lab=OP4}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 2310 0 1 {name=l181 lab=X1}
C {devices/lab_pin.sym} 340 2340 0 0 {name=l182 lab=OP4}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 380 2340 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 2340 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l185 lab=CK64}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l186 lab=X1}
C {devices/lab_pin.sym} 740 2310 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 740 2340 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2340 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 2310 0 1 {name=l189 lab=CK64}
C {devices/lab_pin.sym} 1060 2340 0 0 {name=l190 lab=X1}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1100 2340 0 1 {name=l192 lab=VSS}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -350 0 0 {name=p4 lab=IVCO}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=CK64}
