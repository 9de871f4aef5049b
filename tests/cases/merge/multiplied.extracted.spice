* an extraction whose device already carries m
.subckt cell VDD VSS IN OUT
X0 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8 m=2
.ends
