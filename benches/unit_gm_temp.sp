* unit_gm_temp.sp   unit inverter gm/I over temperature at the PTAT current
* ---------------------------------------------------------------------------
* One unit, self-biased at its trip point, fed the reference current
* ---------------------------------------------------------------------------
* The unit carries the DAC's reset-code current from the supply, as the
* replica and every filter unit do once the bias loop has settled.
vsup vdd  0    {vdd}
biu  vdd  vddf i = 40n*(temper+273.15)/300.15
xu  x x vddf 0 inv_unit

* ---------------------------------------------------------------------------
* gm/I at -40, 27 and 85 C, and its power law in T
* ---------------------------------------------------------------------------
.control
set num_threads=1
save @m.xu.xn.msky130_fd_pr__nfet_01v8[gm] @m.xu.xp.msky130_fd_pr__pfet_01v8[gm] @m.xu.xn.msky130_fd_pr__nfet_01v8[id]
dc temp -40 85 1
let gm = @m.xu.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xu.xp.msky130_fd_pr__pfet_01v8[gm]
let gmi = gm / @m.xu.xn.msky130_fd_pr__nfet_01v8[id]
meas dc gmi_cold find gmi at=-40
meas dc gmi_room find gmi at=27
meas dc gmi_hot  find gmi at=85
meas dc gm_cold  find gm  at=-40
meas dc gm_room  find gm  at=27
meas dc gm_hot   find gm  at=85
let exponent_cold = ln(gmi_cold / gmi_room) / ln(300.15 / 233.15)
let exponent_hot  = ln(gmi_room / gmi_hot)  / ln(358.15 / 300.15)
let gm_drift_cold = (gm_cold / gm_room - 1) * 100
let gm_drift_hot  = (gm_hot  / gm_room - 1) * 100
echo "gm_over_i_cold = $&gmi_cold"
echo "gm_over_i_room = $&gmi_room"
echo "gm_over_i_hot = $&gmi_hot"
echo "gm_over_i_exponent_cold = $&exponent_cold"
echo "gm_over_i_exponent_hot = $&exponent_hot"
echo "gm_drift_cold_pct = $&gm_drift_cold"
echo "gm_drift_hot_pct = $&gm_drift_hot"
.endc
