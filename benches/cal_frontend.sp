* cal_frontend.sp   calibration front end either side of balance
* ---------------------------------------------------------------------------
* Filter replica, bias and the calibration front end
* ---------------------------------------------------------------------------
.include "$ROOT/cells/biquad.spice"
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/cal_int.spice"

.param code  = 32
.param bit5  = {floor(code/32)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}
.param bit3  = {floor(code/8)  - 2*floor(code/16)}
.param bit2  = {floor(code/4)  - 2*floor(code/8)}
.param bit1  = {floor(code/2)  - 2*floor(code/4)}
.param bit0  = {code           - 2*floor(code/2)}

* code from the chop edge on, the same code but in the half-step runs
.param late  = 32
.param late5 = {floor(late/32)}
.param late4 = {floor(late/16) - 2*floor(late/32)}
.param late3 = {floor(late/8)  - 2*floor(late/16)}
.param late2 = {floor(late/4)  - 2*floor(late/8)}
.param late1 = {floor(late/2)  - 2*floor(late/4)}
.param late0 = {late           - 2*floor(late/2)}

* reference current, drawn out of the pin
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

* code, stepping with chop
.param start  = 4u
.param t_chop = {start+3u}
vc5 c5 0 pwl(0 {vdd*bit5} {t_chop} {vdd*bit5} {t_chop+2n} {vdd*late5})
vc4 c4 0 pwl(0 {vdd*bit4} {t_chop} {vdd*bit4} {t_chop+2n} {vdd*late4})
vc3 c3 0 pwl(0 {vdd*bit3} {t_chop} {vdd*bit3} {t_chop+2n} {vdd*late3})
vc2 c2 0 pwl(0 {vdd*bit2} {t_chop} {vdd*bit2} {t_chop+2n} {vdd*late2})
vc1 c1 0 pwl(0 {vdd*bit1} {t_chop} {vdd*bit1} {t_chop+2n} {vdd*late1})
vc0 c0 0 pwl(0 {vdd*bit0} {t_chop} {vdd*bit0} {t_chop+2n} {vdd*late0})
rc5 c5 code5 1k
rc4 c4 code4 1k
rc3 c3 code3 1k
rc2 c2 code2 1k
rc1 c1 code1 1k
rc0 c0 code0 1k

* ---------------------------------------------------------------------------
* Controller schedule for one decision
* ---------------------------------------------------------------------------
* cal_en is high from the operating point, which stands for the start-up
* wait. Four reset cycles let the clocked nodes reach their cycle, then
* integrate 4 us (chop high in the last 2) and strobe low for 1 us.
vclk   clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vrst   rst_s 0 pwl(0 {vdd} {start+1u} {vdd} {start+1u+2n} 0)
vchop  chp_s 0 pwl(0 0 {t_chop} 0 {t_chop+2n} {vdd})
vstb   stb_s 0 pwl(0 {vdd} {start+5u} {vdd} {start+5u+2n} 0)
ven    en_s  0 {vdd}
rclk   clk_s phi_clk 1k
rrst   rst_s int_rst 1k
rchop  chp_s chop    1k
rstb   stb_s strobe  1k
ren    en_s  cal_en  1k

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
xdac    iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
xreg    idac itail vcm vddf vddf vdd 0 bias_reg
* The filter inputs sit at vcm, as the driving stage holds them.
xfilter vcm vcm outp outm rep_inp rep_inm rep_outp rep_outm cal_en vddf 0 biquad
xclock  phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc     cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint    sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp   intp intm strobe comp vdd 0 strongarm

* replica outputs into the integrator, crossed for the comparator polarity
rjoinp  rep_outm sum_p 0.1
rjoinm  rep_outp sum_m 0.1

* ---------------------------------------------------------------------------
* Search, the codes either side of balance, and the half-step decisions
* ---------------------------------------------------------------------------
* A decision keeps its bit when comp is high at the end of the run, 0.6 us
* after the strobe fall, as the controller reads it at the next clock edge.
.control
set wr_vecnames
set wr_singlescale
option numdgt = 7

save intp intm comp strobe vdd

set code = 0
set bit = 32
repeat 6
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code = $trial
  alterparam late = $trial
  reset
  tran 5n 9.6u
  let last = length(time) - 1
  let decided = v(comp)[last] gt v(vdd)[last] / 2
  if decided
    set code = $trial
  end
  echo "search: code $trial comp $&decided"
  let half = $bit / 2
  set bit = "$&half"
end

let above = $code + 1
set above = "$&above"
alterparam code = $code
alterparam late = $code
reset
tran 5n 9.6u
let code_column = 0 * time + $code
wrdata cal_frontend_below.txt v(intp) v(intm) v(comp) v(strobe) code_column

alterparam code = $above
alterparam late = $above
reset
tran 5n 9.6u
let code_column = 0 * time + $above
wrdata cal_frontend_above.txt v(intp) v(intm) v(comp) v(strobe) code_column

* The code below too, because the comparator can keep a code whose
* integrated difference is already negative, so the search ends one high.
if $code gt 0
  let lower = $code - 1
  set lower = "$&lower"
  alterparam code = $lower
  alterparam late = $lower
  reset
  tran 5n 9.6u
  let code_column = 0 * time + $lower
  wrdata cal_frontend_lower.txt v(intp) v(intm) v(comp) v(strobe) code_column
end

* half-step decisions
* c in the chop-low half and c + 1 in the chop-high half, then the reverse.
alterparam code = $code
alterparam late = $above
reset
tran 5n 9.6u
let code_column = 0 * time + $code
let late_column = 0 * time + $above
wrdata cal_frontend_half.txt v(intp) v(intm) v(comp) v(strobe) code_column late_column

alterparam code = $above
alterparam late = $code
reset
tran 5n 9.6u
let code_column = 0 * time + $above
let late_column = 0 * time + $code
wrdata cal_frontend_half_reverse.txt v(intp) v(intm) v(comp) v(strobe) code_column late_column
.endc
.end
