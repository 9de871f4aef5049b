* a block deck: C0 alone, no whole loop
xc0 vc 0 vdd dsch c8 c7 c6 c5 c4 c3 c2 c1 c0 sibtick_c0
.control
tran 0.05n 80n
.endc
