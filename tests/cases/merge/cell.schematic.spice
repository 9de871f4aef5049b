* the schematic: the same ports in another order
.subckt cell IN OUT VDD VSS
XM1 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=2 m=3
.ends
