v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -90 130 -90 {}
L 4 -130 90 130 90 {}
L 4 -130 -90 -130 90 {}
L 4 130 -90 130 90 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -30 95 0 0 0.2 0.2 {}
B 5 -152 -72 -148 -68 {name=VDD dir=inout}
L 7 -150 -70 -130 -70 {}
T {VDD} -125 -76 0 0 0.2 0.2 {}
B 5 -152 -52 -148 -48 {name=VSS dir=inout}
L 7 -150 -50 -130 -50 {}
T {VSS} -125 -56 0 0 0.2 0.2 {}
B 5 -152 -32 -148 -28 {name=TC2[2] dir=in}
L 7 -150 -30 -130 -30 {}
T {TC2[2]} -125 -36 0 0 0.2 0.2 {}
B 5 -152 -12 -148 -8 {name=TC2[1] dir=in}
L 7 -150 -10 -130 -10 {}
T {TC2[1]} -125 -16 0 0 0.2 0.2 {}
B 5 -152 8 -148 12 {name=TC2[0] dir=in}
L 7 -150 10 -130 10 {}
T {TC2[0]} -125 4 0 0 0.2 0.2 {}
B 5 -152 28 -148 32 {name=VBP dir=out}
L 7 -150 30 -130 30 {}
T {VBP} -125 24 0 0 0.2 0.2 {}
B 5 -152 48 -148 52 {name=VBT dir=out}
L 7 -150 50 -130 50 {}
T {VBT} -125 44 0 0 0.2 0.2 {}
B 5 -152 68 -148 72 {name=VCAS dir=out}
L 7 -150 70 -130 70 {}
T {VCAS} -125 64 0 0 0.2 0.2 {}
