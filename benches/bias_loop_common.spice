* ---------------------------------------------------------------------------
* bias_loop_common.spice   bias regulator loop gain, broken at the rail sense, either filter
* ---------------------------------------------------------------------------
* Filter load, bias regulator and DAC
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/cal_int.spice"

.param code = 32

* supply, with a probe on the regulator's share
vsup  vdd    0       {vdd}
vreg  vdd    vdd_reg 0

* reference current, drawn out of the pin
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

* code pins
vc5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 d3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2 d2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1 d1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0 d0 0 {vdd*(code           - 2*floor(code/2))}
rc5 d5 code5 1k
rc4 d4 code4 1k
rc3 d3 code3 1k
rc2 d2 code2 1k
rc1 d1 code1 1k
rc0 d0 code0 1k

* driving stage
* The inputs are held at vcm by a buffer, as the driving stage does. Tied
* straight to the vcm net, 32 unit gates would couple vddf into the
* 1 Mohm reference node and close a second, positive loop.
edrv  drv  0 vcm 0 1
rinp  drv  inp     1k
rinm  drv  inm     1k

* blocks and their loads
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
viu   idac  iout 0
xreg  iout itail vcm vddf vsense vdd_reg 0 bias_reg
* filter from the including deck
cvcm  vcm      0 0.5p
coutp outp     0 0.2p
coutm outm     0 0.2p

* loop break, closed for DC and open for AC
lbreak vddf   vsense 1G
cinj   vsense inj    1
vinj   inj    0      dc 0 ac 1

* operating point guess
* With cal_en high at ss_cold the DC solution can fail every stepping
* method and fall back on the transient operating point, which settles the
* broken loop with the amplifier railed and a loop gain near zero. A guess
* on the regulated side keeps the solver on the live branch.
.nodeset v(vddf)=1.2 v(vcm)=0.42

* calibration front end
* cal_en high with the integrators in reset is the largest static load that
* the calibration puts on vddf. With cal_en low the front end is parked, as
* it is while the filter runs.
.param cal = 0
vcal  cal_s 0 {vdd*cal}
vrst  rst_s 0 {vdd}
rcal  cal_s cal_en  1k
rrst  rst_s int_rst 1k
rchop chop    0 1k
rphi  phi_clk 0 1k
xclock phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint   sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp  intp intm strobe comp vdd 0 strongarm
rstb   strobe vdd 1k

* ---------------------------------------------------------------------------
* Operating point and return ratio at three codes
* ---------------------------------------------------------------------------
.control
set wr_vecnames
set wr_singlescale
option numdgt = 7

op
let vcm_v = v(vcm)
let vddf_v = v(vddf)
let gate_v = v(xreg.gate)
let tail_v = v(itail)
let offset_mv = (v(xreg.rep) - v(vcm)) * 1e3
let iu_na = i(viu) * 1e9
let idd_reg_ua = i(vreg) * 1e6
print vcm_v vddf_v gate_v tail_v offset_mv iu_na idd_reg_ua

foreach load 0 1
  foreach code 0 32 63
    alterparam cal = $load
    if $load = 1
      set name = loop_c{$code}_cal.txt
    else
      set name = loop_c{$code}.txt
    end
    alterparam code = $code
    reset
    ac dec 20 10 1e9
    * Negative feedback gives a positive return ratio at low frequency.
    let rr = -v(vddf) / v(vsense)
    wrdata $name rr
    echo wrote $name
  end
end
.endc
.end
