* ss_cold_rc_low sample 2
.option seed=22
