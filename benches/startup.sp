* startup.sp   bias start-up from zero on a supply ramp
* ---------------------------------------------------------------------------
* Filter load, bias regulator and DAC
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/biquad.spice"
.include "$ROOT/cells/cal_int.spice"

.param ramp_us = 1

* supply ramp through its source resistance
vramp vsrc 0 pwl(0 0 {ramp_us*1u} {vdd})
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
xdac  iptat code5 code4 code3 code2 code1 code0 iout itail vdd 0 idac6
xreg  iout itail vcm vddf vddf vdd 0 bias_reg
* The replica drives the integrator inputs, as in the channel.
xbq   inp inm outp outm rep_inp rep_inm sum_m sum_p vddf 0 biquad

* calibration front end, parked as the controller holds it before pg
rcal  cal_en  0 1k
rrst  int_rst 0 1k
rchop chop    0 1k
rphi  phi_clk 0 1k
rstb  strobe  vdd 1k
xclock phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint   sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp  intp intm strobe comp vdd 0 strongarm
cvcm  vcm      0 0.5p
coutp outp     0 0.2p
coutm outm     0 0.2p

* ---------------------------------------------------------------------------
* Ramp and settling record
* ---------------------------------------------------------------------------
.tran 20n {(ramp_us + 60) * 1u} 0 20n

.control
set wr_vecnames
set wr_singlescale
option numdgt = 7

run
wrdata startup.txt v(vsrc) v(vddf) v(vcm)
.endc
.end
