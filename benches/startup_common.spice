* ---------------------------------------------------------------------------
* startup_common.spice   bias start-up from zero on a supply ramp, either filter
* ---------------------------------------------------------------------------
* Filter load, bias regulator and DAC
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/cal_int.spice"

.param ramp_us = 1

* supply ramp through its source resistance
* The DC values are the state at the end of the wait, for the operating
* points. The transient starts from the ramp's zero.
vramp vsrc 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rsup  vsrc vdd 10

* reference current, drawn out of the pin
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

* reset code
* Bit 5 follows the supply, as the output of a kit buffer would.
ec5 d5 0 vdd 0 1
rc5 d5 code5 1k
rc4 0  code4 1k
rc3 0  code3 1k
rc2 0  code2 1k
rc1 0  code1 1k
rc0 0  code0 1k

* driving stage
* The inputs are held at vcm by a buffer, as the driving stage does.
edrv  drv  0 vcm 0 1
rinp  drv  inp     1k
rinm  drv  inm     1k

* blocks and their loads
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
viu   idac  iout 0
xreg  iout itail vcm vddf vddf vdd 0 bias_reg
* filter from the including deck
cvcm  vcm      0 0.5p
coutp outp     0 0.2p
coutm outm     0 0.2p

* unit probe
* Bench instrumentation, not part of the channel. One more unit on vddf
* with its gate and output held at vcm by buffers, as a filter cell's
* inverter sits, and an ammeter in its source lead.
vprobe vddf   probe_s 0
eprobe probe_o 0 vcm 0 1
xprobe drv    probe_o probe_s 0 inv_unit

* ---------------------------------------------------------------------------
* Controller through the start-up wait
* ---------------------------------------------------------------------------
* pg rises where the supply passes 1.55 V, and cal_en at the second rising
* clk edge after it. The other pins hold their reset values and follow the
* supply, as the outputs of kit buffers would.
.param t_pg = {ramp_us*1u*1.55/vdd}
.param t_en = {(floor(t_pg/1u) + 2) * 1u}
vclk  clk     0 pulse(0 {vdd} 0 2n 2n 498n 1u)
ven   en_step 0 dc 1 pwl(0 0 {t_en} 0 {t_en+2n} 1)
ben   en_s    0 v = v(vdd) * v(en_step)
erst  rst_s   0 vdd 0 1
rcal  en_s    cal_en  1k
rrst  rst_s   int_rst 1k
rchop chop    0   1k
rphi  phi_clk 0   1k
rstb  strobe  vdd 1k

* calibration front end
xclock phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint   sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp  intp intm strobe comp vdd 0 strongarm

* ---------------------------------------------------------------------------
* Ramp record and the operating points it must reach
* ---------------------------------------------------------------------------
* The record ends 40 us after the ramp, past the controller's 28-cycle wait
* after pg. Steps of up to 100 ns move the settling times by under 0.05 us
* against 20 ns.
* KLU takes about a quarter off the transient.
.options klu
.tran 20n {(ramp_us + 40) * 1u} 0 100n

.control
set wr_vecnames
set wr_singlescale
option numdgt = 7

save vsrc vddf vcm xreg.rep clk cal_en viu#branch vprobe#branch
run
wrdata startup.txt v(vsrc) v(vddf) v(vcm) v(xreg.rep) v(clk) v(cal_en) i(viu) i(vprobe)

* operating point of this sample, with its mismatch
op
let sample_rep_v   = v(xreg.rep)
let sample_vcm_v   = v(vcm)
let sample_vddf_v  = v(vddf)
let sample_dac_a   = i(viu)
let sample_unit_a  = i(vprobe)
print sample_rep_v sample_vcm_v sample_vddf_v sample_dac_a sample_unit_a > startup_op.txt

* operating point without mismatch
* The loop's own offsets in a sample reach about 2 mV and 17% of unit
* current, so the design's target is judged here with mismatch off.
alterparam mismatch_factor = 0
reset
op
let nominal_rep_v  = v(xreg.rep)
let nominal_vcm_v  = v(vcm)
let nominal_vddf_v = v(vddf)
let nominal_dac_a  = i(viu)
let nominal_unit_a = i(vprobe)
print nominal_rep_v nominal_vcm_v nominal_vddf_v nominal_dac_a nominal_unit_a >> startup_op.txt
.endc
.end
