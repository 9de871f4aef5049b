v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_int: charge-transfer integrator, second cut. INT: C_S from VC (SA) to VR (SB); XFER: C_S from VR (SA) to the OTA inverting input VINV (SB); C_INT from VINV to VCTRL} -400 -560 0 0 0.4 0.4 {}
T {SB, the plate whose charge is integrated, has NMOS switches alone, at VR potential in both phases, on the phases as they come (they open first). The SA-side gates are made here: phase OR (phase delayed ~1 ns), so SA opens after SB (bottom-plate order) and its switch charge never reaches SB or VINV.} -400 -520 0 0 0.25 0.25 {}
T {Complements are made here, one inverter after each phase: the phase cell's PHI_XFERB leads PHI_XFER by ~0.5 ns, which fired a complement-driven device before the main switch opened. PHI_INTB and PHI_XFERB are not used.} -400 -490 0 0 0.25 0.25 {}
T {CS: C_S 325 fF, top plate on SB (least parasitic on the integrated node), bottom on the driven side SA; C_S/C_INT = 1.03: g 0.7-0.8 at the typical code and at most ~1.2 at code 511, where the 20% step row is tested (1.35 rang 22% there)} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=12.6 L=12.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=SB}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=SA}
T {CI: C_INT 12.4 um, ~318 fF, bottom plate on the OTA output} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CI model=cap_mim_m3_1 W=12.4 L=12.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=VINV}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=VCTRL}
T {CL: 133 fF output load: hold-phase PM 63-66 deg; smaller than the first cut's 214 fF, so the transfer settles faster} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CL model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l5 lab=VCTRL}
C {devices/lab_pin.sym} 800 30 0 1 {name=l6 lab=VSS}
T {MSB1: SB to VR in INT, NMOS alone (VR <= 0.53 V: >= 0.35 V overdrive at ss, -40 C, ~2 kOhm); opens first} -60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MSB1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=VR}
C {devices/lab_pin.sym} -20 280 0 0 {name=l8 lab=PHI_INT}
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=SB}
C {devices/lab_pin.sym} 20 280 0 1 {name=l10 lab=VSS}
T {MSB2: SB to VINV in XFER, equal to MSB1: at lock the channel charge each leaves on SB nearly cancels} 340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MSB2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 250 0 1 {name=l11 lab=VINV}
C {devices/lab_pin.sym} 380 280 0 0 {name=l12 lab=PHI_XFER}
C {devices/lab_pin.sym} 420 310 0 1 {name=l13 lab=SB}
C {devices/lab_pin.sym} 420 280 0 1 {name=l14 lab=VSS}
T {MDV: dummy, half of MSB2, on VINV, gate the local complement of PHI_XFER: gives back, as XFER opens, the half of MSB2's channel that the OTA would otherwise have to move in XFER (an unsettled share of it was -1 to -2 mV of offset at 125 MHz)} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MDV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 250 0 1 {name=l15 lab=VINV}
C {devices/lab_pin.sym} 780 280 0 0 {name=l16 lab=DBX}
C {devices/lab_pin.sym} 820 310 0 1 {name=l17 lab=VINV}
C {devices/lab_pin.sym} 820 280 0 1 {name=l18 lab=VSS}
T {MSA1N/P: SA to VC in INT; a gate pair, VC swings well past V_R while the loop acquires} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MSA1N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 lab=VC}
C {devices/lab_pin.sym} -20 560 0 0 {name=l20 lab=GI}
C {devices/lab_pin.sym} 20 590 0 1 {name=l21 lab=SA}
C {devices/lab_pin.sym} 20 560 0 1 {name=l22 lab=VSS}
T {MSA1P: lvt 0.84/0.35} 340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 560 0 0 {name=MSA1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 530 0 1 {name=l23 lab=SA}
C {devices/lab_pin.sym} 380 560 0 0 {name=l24 lab=GIB}
C {devices/lab_pin.sym} 420 590 0 1 {name=l25 lab=VC}
C {devices/lab_pin.sym} 420 560 0 1 {name=l26 lab=VDD}
T {MSA2N/P: SA to VR in XFER} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MSA2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 530 0 1 {name=l27 lab=VR}
C {devices/lab_pin.sym} 780 560 0 0 {name=l28 lab=GX}
C {devices/lab_pin.sym} 820 590 0 1 {name=l29 lab=SA}
C {devices/lab_pin.sym} 820 560 0 1 {name=l30 lab=VSS}
T {MSA2P: lvt 0.84/0.35} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 560 0 0 {name=MSA2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l31 lab=SA}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l32 lab=GXB}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l33 lab=VR}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l34 lab=VDD}
T {MDIP/N: local complement DBI of PHI_INT, one inverter later than the phase} -60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MDIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 840 0 0 {name=l36 lab=PHI_INT}
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 lab=DBI}
C {devices/lab_pin.sym} 20 840 0 1 {name=l38 lab=VDD}
T {MDIN} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MDIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 810 0 1 {name=l39 lab=DBI}
C {devices/lab_pin.sym} 380 840 0 0 {name=l40 lab=PHI_INT}
C {devices/lab_pin.sym} 420 870 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 840 0 1 {name=l42 lab=VSS}
T {RDI: 0.35/15 res_high_po (~14 kOhm) into CDI: the SA side opens 0.8 ns (ff, 125 C) to 1.8 ns (ss, -40 C) after SB} 740 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=RDI W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 810 0 1 {name=l43 lab=DBI}
C {devices/lab_pin.sym} 800 870 0 1 {name=l44 lab=DDI}
C {devices/lab_pin.sym} 780 840 0 0 {name=l45 lab=VSS}
T {CDI: 5.5 um MIM, ~64 fF; the delay stays below 2 ns, inside the T/2 >= 4 ns gap before the other SA switch closes} 1140 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 840 0 0 {name=CDI model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l46 lab=DDI}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l47 lab=VSS}
T {MNAI: NAND(DBI, DDI) = GI = PHI_INT OR PHI_INT delayed: closes with the phase, opens after the delay} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MNAIP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l49 lab=DBI}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l50 lab=GI}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l51 lab=VDD}
T {MNAIP2} 340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MNAIP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l53 lab=DDI}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l54 lab=GI}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l55 lab=VDD}
T {MNAIN1} 740 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MNAIN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1090 0 1 {name=l56 lab=GI}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l57 lab=DBI}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l58 lab=NXI}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l59 lab=VSS}
T {MNAIN2} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNAIN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=l60 lab=NXI}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l61 lab=DDI}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l63 lab=VSS}
T {MGIIP/N: GIB for the gate pair's PMOS} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1120 0 0 {name=MGIIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1090 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l65 lab=GI}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l66 lab=GIB}
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l67 lab=VDD}
T {MGIIN} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MGIIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1090 0 1 {name=l68 lab=GIB}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l69 lab=GI}
C {devices/lab_pin.sym} 2020 1150 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2020 1120 0 1 {name=l71 lab=VSS}
T {MDXP/N: local complement DBX of PHI_XFER, one inverter later than the phase} -60 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MDXP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l73 lab=PHI_XFER}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l74 lab=DBX}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l75 lab=VDD}
T {MDXN} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MDXN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l76 lab=DBX}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l77 lab=PHI_XFER}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l79 lab=VSS}
T {RDX: 0.35/15 res_high_po (~14 kOhm) into CDX: the SA side opens 0.8 ns (ff, 125 C) to 1.8 ns (ss, -40 C) after SB} 740 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RDX W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l80 lab=DBX}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l81 lab=DDX}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l82 lab=VSS}
T {CDX: 5.5 um MIM, ~64 fF; the delay stays below 2 ns, inside the T/2 >= 4 ns gap before the other SA switch closes} 1140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CDX model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l83 lab=DDX}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l84 lab=VSS}
T {MNAX: NAND(DBX, DDX) = GX = PHI_XFER OR PHI_XFER delayed: closes with the phase, opens after the delay} -60 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MNAXP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l86 lab=DBX}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l87 lab=GX}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l88 lab=VDD}
T {MNAXP2} 340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MNAXP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l90 lab=DDX}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l91 lab=GX}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l92 lab=VDD}
T {MNAXN1} 740 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1680 0 0 {name=MNAXN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l93 lab=GX}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l94 lab=DBX}
C {devices/lab_pin.sym} 820 1710 0 1 {name=l95 lab=NXX}
C {devices/lab_pin.sym} 820 1680 0 1 {name=l96 lab=VSS}
T {MNAXN2} 1140 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MNAXN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l97 lab=NXX}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l98 lab=DDX}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l100 lab=VSS}
T {MGIXP/N: GXB for the gate pair's PMOS} 1540 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1680 0 0 {name=MGIXP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1650 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l102 lab=GX}
C {devices/lab_pin.sym} 1620 1710 0 1 {name=l103 lab=GXB}
C {devices/lab_pin.sym} 1620 1680 0 1 {name=l104 lab=VDD}
T {MGIXN} 1940 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1680 0 0 {name=MGIXN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1650 0 1 {name=l105 lab=GXB}
C {devices/lab_pin.sym} 1980 1680 0 0 {name=l106 lab=GX}
C {devices/lab_pin.sym} 2020 1710 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2020 1680 0 1 {name=l108 lab=VSS}
T {MB0: IB_INT diode, 2 uA} -60 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MB0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l109 lab=IB_INT}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l110 lab=IB_INT}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l112 lab=VSS}
T {MB1: 1 uA into the PMOS bias diode} 340 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MB1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l113 lab=VBP}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l114 lab=IB_INT}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l116 lab=VSS}
T {MBP: PMOS bias diode: tail and top sources} 740 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=MBP W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l118 lab=VBP}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l119 lab=VBP}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l120 lab=VDD}
T {MB3: 1 uA into the PMOS cascode diode} 1140 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MB3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l121 lab=VCP}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l122 lab=IB_INT}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l124 lab=VSS}
T {MB4: weak diode: leaves MP3/MP4 in saturation} 1540 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2000 0 0 {name=MB4 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l126 lab=VCP}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l127 lab=VCP}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l128 lab=VDD}
T {MPB2: 1 uA into the NMOS cascode stack} 1940 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2000 0 0 {name=MPB2 W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l130 lab=VBP}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l131 lab=VCN}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l132 lab=VDD}
T {MB2B: 1 uA in 8/1, an eighth of the current density of MNC1/2 (6 uA in 6/1): VCN and the fold nodes sit lower, so the output cascode stays saturated down to VCTRL 0.46 V at ff, 125 C (DR19)} -60 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2280 0 0 {name=MB2B W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l133 lab=VCN}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l134 lab=VCN}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l135 lab=VCR}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l136 lab=VSS}
T {MB2A: replica of the V2I device: fold nodes, and so the lowest VCTRL, sit near its cut-off} 340 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2280 0 0 {name=MB2A W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l137 lab=VCR}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l138 lab=VCR}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l140 lab=VSS}
T {MPT: tail 12 uA (first cut 8): transfer settles to 0.92 of its step at 64 MHz, tt} 740 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2280 0 0 {name=MPT W=12 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 780 2280 0 0 {name=l142 lab=VBP}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l143 lab=TAIL}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l144 lab=VDD}
T {MPI1: 36/0.8 lvt, body on source: moderate inversion at 6 uA, gm ~70 uS} 1140 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2280 0 0 {name=MPI1 W=36 L=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l145 lab=TAIL}
C {devices/lab_pin.sym} 1180 2280 0 0 {name=l146 lab=VR}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l147 lab=F1}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l148 lab=TAIL}
T {MPI2: inverting input, body on source} 1540 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2280 0 0 {name=MPI2 W=36 L=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l149 lab=TAIL}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l150 lab=VINV}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l151 lab=F2}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l152 lab=TAIL}
T {MN1: fold mirror 12 uA, gate on D1} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MN1 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l153 lab=F1}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l154 lab=D1}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l156 lab=VSS}
T {MN2: fold mirror 12 uA} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2560 0 0 {name=MN2 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l157 lab=F2}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l158 lab=D1}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 420 2560 0 1 {name=l160 lab=VSS}
T {MNC1: NMOS cascode} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2560 0 0 {name=MNC1 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l161 lab=D1}
C {devices/lab_pin.sym} 780 2560 0 0 {name=l162 lab=VCN}
C {devices/lab_pin.sym} 820 2590 0 1 {name=l163 lab=F1}
C {devices/lab_pin.sym} 820 2560 0 1 {name=l164 lab=VSS}
T {MNC2: NMOS cascode} 1140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MNC2 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l165 lab=VCTRL}
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l166 lab=VCN}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l167 lab=F2}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l168 lab=VSS}
T {MP3: top source 6 uA} 1540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2560 0 0 {name=MP3 W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1580 2560 0 0 {name=l170 lab=VBP}
C {devices/lab_pin.sym} 1620 2590 0 1 {name=l171 lab=E1}
C {devices/lab_pin.sym} 1620 2560 0 1 {name=l172 lab=VDD}
T {MP4: top source 6 uA} 1940 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2560 0 0 {name=MP4 W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1980 2560 0 0 {name=l174 lab=VBP}
C {devices/lab_pin.sym} 2020 2590 0 1 {name=l175 lab=E2}
C {devices/lab_pin.sym} 2020 2560 0 1 {name=l176 lab=VDD}
T {MPC3: PMOS cascode} -60 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2840 0 0 {name=MPC3 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l177 lab=E1}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l178 lab=VCP}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l179 lab=D1}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l180 lab=VDD}
T {MPC4: PMOS cascode} 340 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2840 0 0 {name=MPC4 W=24 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2810 0 1 {name=l181 lab=E2}
C {devices/lab_pin.sym} 380 2840 0 0 {name=l182 lab=VCP}
C {devices/lab_pin.sym} 420 2870 0 1 {name=l183 lab=VCTRL}
C {devices/lab_pin.sym} 420 2840 0 1 {name=l184 lab=VDD}
T {MIEP/N: EN inverted} 740 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2840 0 0 {name=MIEP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2810 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 780 2840 0 0 {name=l186 lab=EN}
C {devices/lab_pin.sym} 820 2870 0 1 {name=l187 lab=ENB}
C {devices/lab_pin.sym} 820 2840 0 1 {name=l188 lab=VDD}
T {MIEN} 1140 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2840 0 0 {name=MIEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2810 0 1 {name=l189 lab=ENB}
C {devices/lab_pin.sym} 1180 2840 0 0 {name=l190 lab=EN}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1220 2840 0 1 {name=l192 lab=VSS}
T {MPP: preset branch on while EN low} 1540 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2840 0 0 {name=MPP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2810 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 1580 2840 0 0 {name=l194 lab=EN}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=l195 lab=PF}
C {devices/lab_pin.sym} 1620 2840 0 1 {name=l196 lab=VDD}
T {RPF: ~250 kOhm: about 5 uA while EN is low, none after} -60 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3120 0 0 {name=RPF W=0.35 L=270 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l197 lab=PF}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l198 lab=PG}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l199 lab=VSS}
T {MPD: replica of the V2I device} 340 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3120 0 0 {name=MPD W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3090 0 1 {name=l200 lab=PG}
C {devices/lab_pin.sym} 380 3120 0 0 {name=l201 lab=PG}
C {devices/lab_pin.sym} 420 3150 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 420 3120 0 1 {name=l203 lab=VSS}
T {RP1: RP2/(RP1+RP2) = 0.80: VCTRL starts at V_R + 0.80 VGS(MPD)} 740 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3120 0 0 {name=RP1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3090 0 1 {name=l204 lab=PG}
C {devices/lab_pin.sym} 800 3150 0 1 {name=l205 lab=PT}
C {devices/lab_pin.sym} 780 3120 0 0 {name=l206 lab=VSS}
T {RP2} 1140 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3120 0 0 {name=RP2 W=0.35 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3090 0 1 {name=l207 lab=PT}
C {devices/lab_pin.sym} 1200 3150 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 1180 3120 0 0 {name=l209 lab=VSS}
T {MSV: preset VCTRL} 1540 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3120 0 0 {name=MSV W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 3090 0 1 {name=l210 lab=VCTRL}
C {devices/lab_pin.sym} 1580 3120 0 0 {name=l211 lab=ENB}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l212 lab=PT}
C {devices/lab_pin.sym} 1620 3120 0 1 {name=l213 lab=VSS}
T {MSI: inverting node to VSS while EN low} 1940 3010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3120 0 0 {name=MSI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 3090 0 1 {name=l214 lab=VINV}
C {devices/lab_pin.sym} 1980 3120 0 0 {name=l215 lab=ENB}
C {devices/lab_pin.sym} 2020 3150 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 2020 3120 0 1 {name=l217 lab=VSS}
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
