* ff_hot sample 2
.param MC_MM_SWITCH=1
.option seed=2 
.temp 27
