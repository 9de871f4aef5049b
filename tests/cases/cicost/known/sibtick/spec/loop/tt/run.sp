* loop at tt, as signoff writes it: the fixture inlined
.include /nonexistent-kit/models.spice
xcore vdd 0 en tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 tc2_2 tc2_1 tc2_0  cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 clk_out sibtick_core
.control
save v(clk_out)
tran 0.2n 4.1u
.endc
