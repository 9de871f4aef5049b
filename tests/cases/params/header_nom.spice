* a corner header without mismatch at 60 C, not one of the five temperatures (tests/params.test)
.param MC_MM_SWITCH=0
.option seed=1
.temp 60
.param vdd=1.8
