* the search deck: included, so no title line of its own counts
.include fixture.spice
.control
tran 0.2n 1.5u
.endc
