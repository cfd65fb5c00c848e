* ss_cold_rc_low sample 3
.option seed=23
