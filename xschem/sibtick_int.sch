v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_int: charge-transfer integrator. INT: C_S from VC to VR; XFER: C_S from VR to the OTA inverting input; C_INT from there to VCTRL} -400 -500 0 0 0.50 0.50 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=SB}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=SA}
T {CS: C_S 325 fF, bottom plate on the driven side; C_S/C_INT = 1.35 gives g ~0.8 with K ~1.8/V} -60 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CI model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l3 lab=VINV}
C {devices/lab_pin.sym} 360 30 0 1 {name=l4 lab=VCTRL}
T {CI: C_INT 240 fF, bottom plate on the OTA output} 300 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=VCTRL}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 lab=VSS}
T {CL: output load: keeps the OTA stable while C_S is away (hold)} 660 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSA1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VC}
C {devices/lab_pin.sym} -20 260 0 0 {name=l8 lab=PHI_INT}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=SA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l10 lab=VSS}
T {MSA1N: 0.84/0.15: ~1.2 kOhm at 0.5 V} -60 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=MSA1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 290 0 1 {name=l11 lab=VC}
C {devices/lab_pin.sym} 340 260 0 0 {name=l12 lab=PHI_INTB}
C {devices/lab_pin.sym} 380 230 0 1 {name=l13 lab=SA}
C {devices/lab_pin.sym} 380 260 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MSB1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l15 lab=VR}
C {devices/lab_pin.sym} 700 260 0 0 {name=l16 lab=PHI_INT}
C {devices/lab_pin.sym} 740 290 0 1 {name=l17 lab=SB}
C {devices/lab_pin.sym} 740 260 0 1 {name=l18 lab=VSS}
T {MSB1N: 0.84/0.15: ~1.2 kOhm at 0.5 V} 660 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MSB1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l19 lab=VR}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l20 lab=PHI_INTB}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l21 lab=SB}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MSA2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l23 lab=VR}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l24 lab=PHI_XFER}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l25 lab=SA}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l26 lab=VSS}
T {MSA2N: 0.84/0.15: ~1.2 kOhm at 0.5 V} 1380 150 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=MSA2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l27 lab=VR}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l28 lab=PHI_XFERB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=SA}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSB2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l31 lab=VINV}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 lab=PHI_XFER}
C {devices/lab_pin.sym} 20 550 0 1 {name=l33 lab=SB}
C {devices/lab_pin.sym} 20 520 0 1 {name=l34 lab=VSS}
T {MSB2N: 0.84/0.15: ~1.2 kOhm at 0.5 V} -60 410 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 520 0 0 {name=MSB2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 550 0 1 {name=l35 lab=VINV}
C {devices/lab_pin.sym} 340 520 0 0 {name=l36 lab=PHI_XFERB}
C {devices/lab_pin.sym} 380 490 0 1 {name=l37 lab=SB}
C {devices/lab_pin.sym} 380 520 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l39 lab=IB_INT}
C {devices/lab_pin.sym} -20 780 0 0 {name=l40 lab=IB_INT}
C {devices/lab_pin.sym} 20 810 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l42 lab=VSS}
T {MB0: IB_INT diode, 2 uA} -60 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MB1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 750 0 1 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 340 780 0 0 {name=l44 lab=IB_INT}
C {devices/lab_pin.sym} 380 810 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 380 780 0 1 {name=l46 lab=VSS}
T {MB1: 1 uA into the PMOS bias diode} 300 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 780 0 0 {name=MBP W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 810 0 1 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 700 780 0 0 {name=l48 lab=VBP}
C {devices/lab_pin.sym} 740 750 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 740 780 0 1 {name=l50 lab=VDD}
T {MBP: PMOS bias diode: tail and top sources} 660 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=MB3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l51 lab=VCP}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l52 lab=IB_INT}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l54 lab=VSS}
T {MB3: 1 uA into the PMOS cascode diode} 1020 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 780 0 0 {name=MB4 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l55 lab=VCP}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l56 lab=VCP}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l58 lab=VDD}
T {MB4: weak diode: leaves MP3/MP4 in saturation} 1380 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 780 0 0 {name=MPB2 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l59 lab=VCN}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l60 lab=VBP}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l62 lab=VDD}
T {MPB2: 1 uA into the NMOS cascode stack} 1740 670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MB2B W=1.33 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l63 lab=VCN}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l64 lab=VCN}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l65 lab=VCR}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l66 lab=VSS}
T {MB2B: MNC1/2 at 1/4 current} -60 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1040 0 0 {name=MB2A W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l67 lab=VCR}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l68 lab=VCR}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l70 lab=VSS}
T {MB2A: replica of the V2I device: fold nodes, and so the lowest VCTRL, sit near its cut-off} 300 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1040 0 0 {name=MPT W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l71 lab=TAIL}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l72 lab=VBP}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l74 lab=VDD}
T {MPT: tail 8 uA} 660 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1040 0 0 {name=MPI1 W=24 L=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l75 lab=F1}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l76 lab=VR}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l77 lab=TAIL}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l78 lab=TAIL}
T {MPI1: 24/0.8 lvt, body on source: moderate inversion, gm ~48 uS; low offset} 1020 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1040 0 0 {name=MPI2 W=24 L=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l79 lab=F2}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l80 lab=VINV}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l81 lab=TAIL}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l82 lab=TAIL}
T {MPI2: inverting input, body on source} 1380 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l83 lab=F1}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l84 lab=D1}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l86 lab=VSS}
T {MN1: fold mirror 8 uA, gate on D1} 1740 930 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN2 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l87 lab=F2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l88 lab=D1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l90 lab=VSS}
T {MN2: fold mirror 8 uA} -60 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MNC1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l91 lab=D1}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l92 lab=VCN}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l93 lab=F1}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l94 lab=VSS}
T {MNC1: NMOS cascode} 300 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MNC2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l95 lab=VCTRL}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l96 lab=VCN}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l97 lab=F2}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l98 lab=VSS}
T {MNC2: NMOS cascode} 660 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1300 0 0 {name=MP3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l99 lab=E1}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l102 lab=VDD}
T {MP3: top source 4 uA} 1020 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1300 0 0 {name=MP4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l103 lab=E2}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l104 lab=VBP}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l106 lab=VDD}
T {MP4: top source 4 uA} 1380 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=MPC3 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l107 lab=D1}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l108 lab=VCP}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l109 lab=E1}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l110 lab=VDD}
T {MPC3: PMOS cascode} 1740 1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPC4 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l111 lab=VCTRL}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l112 lab=VCP}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l113 lab=E2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l114 lab=VDD}
T {MPC4: PMOS cascode} -60 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1560 0 0 {name=MIEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l115 lab=ENB}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l116 lab=EN}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 380 1560 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=MIEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l119 lab=ENB}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l120 lab=EN}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1560 0 0 {name=MPP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l123 lab=PF}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l124 lab=EN}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1100 1560 0 1 {name=l126 lab=VDD}
T {MPP: preset branch on while EN low} 1020 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1560 0 0 {name=RPF W=0.35 L=270 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l127 lab=PF}
C {devices/lab_pin.sym} 1440 1590 0 1 {name=l128 lab=PG}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l129 lab=VSS}
T {RPF: ~250 kOhm: about 5 uA while EN is low, none after} 1380 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1560 0 0 {name=MPD W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l130 lab=PG}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l131 lab=PG}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l133 lab=VSS}
T {MPD: replica of the V2I device} 1740 1450 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=RP1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l134 lab=PG}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l135 lab=PT}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l136 lab=VSS}
T {RP1: RP2/(RP1+RP2) = 0.80: VCTRL starts at V_R + 0.80 VGS(MPD)} -60 1710 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 360 1820 0 0 {name=RP2 W=0.35 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1790 0 1 {name=l137 lab=PT}
C {devices/lab_pin.sym} 360 1850 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MSV W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l140 lab=VCTRL}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l141 lab=ENB}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l142 lab=PT}
C {devices/lab_pin.sym} 740 1820 0 1 {name=l143 lab=VSS}
T {MSV: preset VCTRL} 660 1710 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=MSI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l144 lab=VINV}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l145 lab=ENB}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l147 lab=VSS}
T {MSI: inverting node to VSS while EN low} 1020 1710 0 0 0.20 0.20 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=VR}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=VC}
C {devices/ipin.sym} -400 -290 0 0 {name=p6 lab=PHI_INT}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=PHI_INTB}
C {devices/ipin.sym} -400 -230 0 0 {name=p8 lab=PHI_XFER}
C {devices/ipin.sym} -400 -200 0 0 {name=p9 lab=PHI_XFERB}
C {devices/ipin.sym} -400 -170 0 0 {name=p10 lab=IB_INT}
C {devices/opin.sym} -400 -140 0 0 {name=p11 lab=VCTRL}
