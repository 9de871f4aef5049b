v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 220 -100 220 -100 -20 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=EN dir=in}
L 4 -140 40 -100 40 {}
T {EN} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VR dir=in}
L 4 -140 60 -100 60 {}
T {VR} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VC dir=in}
L 4 -140 80 -100 80 {}
T {VC} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=PHI_INT dir=in}
L 4 -140 100 -100 100 {}
T {PHI_INT} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=PHI_INTB dir=in}
L 4 -140 120 -100 120 {}
T {PHI_INTB} -95 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=PHI_XFER dir=in}
L 4 -140 140 -100 140 {}
T {PHI_XFER} -95 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=PHI_XFERB dir=in}
L 4 -140 160 -100 160 {}
T {PHI_XFERB} -95 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=IB_INT dir=in}
L 4 -140 180 -100 180 {}
T {IB_INT} -95 174 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=VCTRL dir=out}
L 4 -140 200 -100 200 {}
T {VCTRL} -95 194 0 0 0.2 0.2 {}
T {@symname} -60 230 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
