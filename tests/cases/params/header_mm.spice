* a corner header with mismatch on: sample 2 at 85 C (tests/params.test, header_facts)
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=2
.temp 85
.param vdd=1.8
