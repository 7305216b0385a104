* tt temp=27.0 sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3 
.temp 27.0
.param vdd=1.8
