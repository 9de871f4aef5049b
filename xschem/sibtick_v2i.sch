v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sibtick_v2i: degenerated NMOS V-to-I with a floor current, sinks from the VCO diode at IVCO} -400 -500 0 0 0.50 0.50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNV W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DV}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SV}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNV: lvt 10/1: low VGS leaves room for degeneration below VDD-0.3 at ss_cold} -60 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RV W=1.41 L=135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l5 lab=SV}
C {devices/lab_pin.sym} 360 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=VSS}
T {RV: 31 kOhm res_high_po like R0: ~0.33 V at lock, current follows 1/R} 300 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l8 lab=IVCO}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 lab=DV}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 lab=VSS}
T {MNC: EN switch, also a cascode for MNV} 660 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNFB W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l12 lab=IB_V2I}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l13 lab=IB_V2I}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l15 lab=VSS}
T {MNFB: diode for IB_V2I} 1020 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNF W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l16 lab=DV}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l17 lab=IB_V2I}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l19 lab=VSS}
T {MNF: floor 1:1 (2 uA): ring runs at ~11 MHz at ss_cold with MNV off} 1380 -110 0 0 0.20 0.20 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=VCTRL}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=IB_V2I}
C {devices/opin.sym} -400 -290 0 0 {name=p6 lab=IVCO}
