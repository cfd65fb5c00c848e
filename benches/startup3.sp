* startup3.sp   bias start-up on the variant's filter
* ---------------------------------------------------------------------------
* The variant's filter at the row's range, then the shared bench
* ---------------------------------------------------------------------------
.include "$ROOT/cells/filt3.spice"
* range drive through the core's kit cells, on the bench's vdd
erange range_in 0 vdd 0 {range30}
xr30   range_in 0 0 vdd vdd r30  sky130_fd_sc_hd__buf_2
xr30b  range_in 0 0 vdd vdd r30b sky130_fd_sc_hd__inv_1
* The replica drives the integrator inputs, as in the channel.
xflt  inp inm outp outm rep_inp rep_inm sum_m sum_p r30 r30b vcm cal_en vddf 0 filt3

.include "$ROOT/benches/startup_common.spice"
