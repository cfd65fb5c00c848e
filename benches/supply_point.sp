* supply_point.sp   bias point at a held code, supply at both ends
* ---------------------------------------------------------------------------
* Filter load, bias regulator and DAC
* ---------------------------------------------------------------------------
.include "$ROOT/cells/biquad.spice"
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/cal_int.spice"

.param code = 32
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit0 = {code           - 2*floor(code/2)}

vsup  vdd 0 {vdd}

* reference current, drawn out of the pin
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

* code pins
* The bits follow the supply, as the outputs of kit buffers would.
ec5 d5 0 vdd 0 {bit5}
ec4 d4 0 vdd 0 {bit4}
ec3 d3 0 vdd 0 {bit3}
ec2 d2 0 vdd 0 {bit2}
ec1 d1 0 vdd 0 {bit1}
ec0 d0 0 vdd 0 {bit0}
rc5 d5 code5 1k
rc4 d4 code4 1k
rc3 d3 code3 1k
rc2 d2 code2 1k
rc1 d1 code1 1k
rc0 d0 code0 1k

* driving stage
edrv  drv  0 vcm 0 1
rinp  drv  inp 1k
rinm  drv  inm 1k

* blocks and their loads
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
viu   idac  iout 0
xreg  iout itail vcm vddf vddf vdd 0 bias_reg
xflt  inp inm outp outm rep_inp rep_inm sum_m sum_p cal_en vddf 0 biquad
cvcm  vcm  0 0.5p
coutp outp 0 0.2p
coutm outm 0 0.2p

* front end parked, as after done
rcal  cal_en  0   1k
rrst  int_rst vdd 1k
rchop chop    0   1k
rphi  phi_clk 0   1k
rstb  strobe  vdd 1k
xclock phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint   sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp  intp intm strobe comp vdd 0 strongarm

* unit probe
* One more unit on vddf with its gate and output held at vcm, as a filter
* cell's inverter sits, and an ammeter in its source lead.
vprobe vddf   probe_s 0
eprobe probe_o 0 vcm 0 1
xprobe drv    probe_o probe_s 0 inv_unit

* ---------------------------------------------------------------------------
* Operating points at 1.62 and 1.98 V, three codes
* ---------------------------------------------------------------------------
.control
option numdgt = 7

foreach code 0 32 63
  alterparam code = $code
  reset
  alter vsup dc = 1.62
  op
  let dac   = i(viu)
  let unit  = i(vprobe)
  let off   = (v(xreg.rep) - v(vcm)) * 1e3
  let gate  = v(xreg.gate)
  * An operating point opens a new plot, so the low end is kept in variables.
  set dac_lo  = "$&dac"
  set unit_lo = "$&unit"
  set off_lo  = "$&off"
  set gate_lo = "$&gate"
  alter vsup dc = 1.98
  op
  let dac_step_pct_c{$code}  = (i(viu) / $dac_lo - 1) * 100
  let unit_step_pct_c{$code} = (i(vprobe) / $unit_lo - 1) * 100
  let offset_1v62_mv_c{$code} = $off_lo
  let offset_1v98_mv_c{$code} = (v(xreg.rep) - v(vcm)) * 1e3
  let unit_error_1v62_pct_c{$code} = ($unit_lo / $dac_lo - 1) * 100
  let unit_error_1v98_pct_c{$code} = (i(vprobe) / i(viu) - 1) * 100
  let gate_1v62_v_c{$code} = $gate_lo
  let gate_1v98_v_c{$code} = v(xreg.gate)
  print dac_step_pct_c{$code} unit_step_pct_c{$code} offset_1v62_mv_c{$code} offset_1v98_mv_c{$code}
  print unit_error_1v62_pct_c{$code} unit_error_1v98_pct_c{$code} gate_1v62_v_c{$code} gate_1v98_v_c{$code}
end
.endc
.end
