* ss_cold sample 1
.param MC_MM_SWITCH=1
.option seed=11 
.temp 27
