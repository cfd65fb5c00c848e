* ss_cold sample 2
.param MC_MM_SWITCH=1
.option seed=12 
.temp 27
