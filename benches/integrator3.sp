* integrator3.sp   calibration integrators' loop gain on the variant's filter
* ---------------------------------------------------------------------------
* The variant's filter at the row's range, then the shared bench
* ---------------------------------------------------------------------------
.include "$ROOT/cells/filt3.spice"
vr30  r30  0 {vdd*range30}
vr30b r30b 0 {vdd*(1 - range30)}
* The replica drives the integrator inputs, as in the channel.
xflt  inp inm outp outm rep_inp rep_inm sum_m sum_p r30 r30b vcm vddf 0 filt3

.include "$ROOT/benches/integrator_common.spice"
