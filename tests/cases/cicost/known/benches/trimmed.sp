* a trimmed run
.include fixture.spice
.control
tran 0.2n 4.1u
.endc
