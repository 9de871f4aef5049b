* a flat extraction: two parallel units of one mirror, a unit with its source shared (as=0),
* a cascode unit on other nodes, two dummies, a wire capacitance, two resistors in series and a
* third in parallel with the second (resistors are never folded)
.subckt cell VDD VSS IN OUT
X0 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X1 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=8
X2 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16k ps=9.16 w=2 l=8
X3 OUT IN a VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=8
X7 OUT b VSS sky130_fd_pr__res_high_po_0p69 l=18.7
X8 b VSS VSS sky130_fd_pr__res_high_po_0p69 l=18.7
X9 b VSS VSS sky130_fd_pr__res_high_po_0p69 l=18.7
C0 a OUT 1.5e-16
.ends
