v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VR dir=inout}
L 4 -100 -30 -80 -30 {}
T {VR} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IC dir=inout}
L 4 -100 -10 -80 -10 {}
T {IC} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VC dir=inout}
L 4 -100 10 -80 10 {}
T {VC} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PHI_DSCH dir=in}
L 4 -100 30 -80 30 {}
T {PHI_DSCH} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=PHI_CH dir=in}
L 4 -100 50 -80 50 {}
T {PHI_CH} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=PHI_CHB dir=in}
L 4 -100 70 -80 70 {}
T {PHI_CHB} -75 64 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.3 0.3 {}
