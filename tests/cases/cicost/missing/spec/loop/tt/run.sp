* whole loop
xcore a b sibtick_core
.control
tran 0.2n 4.1u
.endc
