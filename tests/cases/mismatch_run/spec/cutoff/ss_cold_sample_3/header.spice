* ss_cold sample 3
.param MC_MM_SWITCH=1
.option seed=13 
.temp 27
