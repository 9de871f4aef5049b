v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VC dir=inout}
L 4 -100 -40 -80 -40 {}
T {VC} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PHI_DSCH dir=in}
L 4 -100 20 -80 20 {}
T {PHI_DSCH} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CODE[8:0] dir=in}
L 4 -100 40 -80 40 {}
T {CODE[8:0]} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.3 0.3 {}
