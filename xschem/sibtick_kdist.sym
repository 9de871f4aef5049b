v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 130 -160 130 160 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -30 165 0 0 0.2 0.2 {}
B 5 -152 -142 -148 -138 {name=VDD dir=inout}
L 7 -150 -140 -130 -140 {}
T {VDD} -125 -146 0 0 0.2 0.2 {}
B 5 -152 -122 -148 -118 {name=VSS dir=inout}
L 7 -150 -120 -130 -120 {}
T {VSS} -125 -126 0 0 0.2 0.2 {}
B 5 -152 -102 -148 -98 {name=EN dir=in}
L 7 -150 -100 -130 -100 {}
T {EN} -125 -106 0 0 0.2 0.2 {}
B 5 -152 -82 -148 -78 {name=VBP dir=in}
L 7 -150 -80 -130 -80 {}
T {VBP} -125 -86 0 0 0.2 0.2 {}
B 5 -152 -62 -148 -58 {name=VBT dir=in}
L 7 -150 -60 -130 -60 {}
T {VBT} -125 -66 0 0 0.2 0.2 {}
B 5 -152 -42 -148 -38 {name=VCAS dir=in}
L 7 -150 -40 -130 -40 {}
T {VCAS} -125 -46 0 0 0.2 0.2 {}
B 5 -152 -22 -148 -18 {name=TC1[4] dir=in}
L 7 -150 -20 -130 -20 {}
T {TC1[4]} -125 -26 0 0 0.2 0.2 {}
B 5 -152 -2 -148 2 {name=TC1[3] dir=in}
L 7 -150 0 -130 0 {}
T {TC1[3]} -125 -6 0 0 0.2 0.2 {}
B 5 -152 18 -148 22 {name=TC1[2] dir=in}
L 7 -150 20 -130 20 {}
T {TC1[2]} -125 14 0 0 0.2 0.2 {}
B 5 -152 38 -148 42 {name=TC1[1] dir=in}
L 7 -150 40 -130 40 {}
T {TC1[1]} -125 34 0 0 0.2 0.2 {}
B 5 -152 58 -148 62 {name=TC1[0] dir=in}
L 7 -150 60 -130 60 {}
T {TC1[0]} -125 54 0 0 0.2 0.2 {}
B 5 -152 78 -148 82 {name=IR dir=out}
L 7 -150 80 -130 80 {}
T {IR} -125 74 0 0 0.2 0.2 {}
B 5 -152 98 -148 102 {name=IC dir=out}
L 7 -150 100 -130 100 {}
T {IC} -125 94 0 0 0.2 0.2 {}
B 5 -152 118 -148 122 {name=IB_INT dir=out}
L 7 -150 120 -130 120 {}
T {IB_INT} -125 114 0 0 0.2 0.2 {}
B 5 -152 138 -148 142 {name=IB_V2I dir=out}
L 7 -150 140 -130 140 {}
T {IB_V2I} -125 134 0 0 0.2 0.2 {}
