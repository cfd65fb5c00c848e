* ---------------------------------------------------------------------------
* aaf3_core.spice  third-order anti-alias variant, analog part
* ---------------------------------------------------------------------------
.subckt aaf3_core vdd vss inp inm outp outm vcm iptat code5 code4 code3 code2
+ code1 code0 cal_en phi_clk int_rst chop strobe comp range30

* bias
xdac    iptat code5 code4 code3 code2 code1 code0 idac itail vdd vss idac6
* The replica senses the rail at the array, so vsense joins vddf here.
xreg    idac itail vcm vddf vddf vdd vss bias_reg

* range drive
* Full swing on vdd, so that the bank switches see a gate well above vcm.
xr30    range30 vss vss vdd vdd r30  sky130_fd_sc_hd__buf_2
xr30b   range30 vss vss vdd vdd r30b sky130_fd_sc_hd__inv_1

* filter and calibration replica
* The replica drives the integrator directly, rep_outm into sum_p and
* rep_outp into sum_m, so comp is high when Gm is below 2 fclk Cs. The
* filter cells are switched off while cal_en is high.
xfilter inp inm outp outm rep_inp rep_inm sum_m sum_p r30 r30b vcm cal_en vddf vss filt3

* calibration front end
xclock  phi_clk phi1 phi1b phi2 phi2b vdd vss clkgen
xsc     cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd vss cal_sc
xint    sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd vss cal_int
xcomp   intp intm strobe comp vdd vss strongarm

* wire load estimate
cw_idac    idac    vss 10f
cw_itail   itail   vss 10f
cw_vddf    vddf    vss 80f
cw_rep_inp rep_inp vss 20f
cw_rep_inm rep_inm vss 20f
cw_sum_p   sum_p   vss 30f
cw_sum_m   sum_m   vss 30f
cw_intp    intp    vss 10f
cw_intm    intm    vss 10f
cw_phi1    phi1    vss 20f
cw_phi1b   phi1b   vss 20f
cw_phi2    phi2    vss 20f
cw_phi2b   phi2b   vss 20f
cw_range30 range30 vss 10f
cw_r30     r30     vss 60f
cw_r30b    r30b    vss 60f
.ends aaf3_core
