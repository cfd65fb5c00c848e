* integrator.sp   calibration integrators' loop gain at the summing nodes
* ---------------------------------------------------------------------------
* The channel's biquad, then the bench that both filters share
* ---------------------------------------------------------------------------
.include "$ROOT/cells/biquad.spice"
* The replica drives the integrator inputs, as in the channel.
xflt  inp inm outp outm rep_inp rep_inm sum_m sum_p cal_en vddf 0 biquad

.include "$ROOT/benches/integrator_common.spice"
