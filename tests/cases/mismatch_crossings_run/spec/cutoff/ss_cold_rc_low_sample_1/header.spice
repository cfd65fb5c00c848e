* ss_cold_rc_low sample 1
.option seed=21
