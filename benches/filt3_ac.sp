filt3_ac: third-order response and bank switch zeros at a held code
* ---------------------------------------------------------------------------
* filt3_ac.sp   third-order response at a held code, either range
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/gm_cell.spice"
.include "$ROOT/cells/gm_array3.spice"
.include "$ROOT/cells/filt3.spice"

* The same default code as biquad_ac, so that the two cutoffs compare.
.param code = 49
.param range30 = 0

* ---------------------------------------------------------------------------
* Supply, reference, code and range
* ---------------------------------------------------------------------------
vsup  vdd 0 {vdd}
biptat iptat 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat),0)/0.025))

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

vr30  r30_s  0 {vdd*range30}
vr30b r30b_s 0 {vdd*(1 - range30)}
rr30  r30_s  r30  1k
rr30b r30b_s r30b 1k

* ---------------------------------------------------------------------------
* Bias and filter
* ---------------------------------------------------------------------------
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
xreg  idac itail vcm vddf vddf vdd 0 bias_reg
xf    inp inm outp outm rep_inp rep_inm rep_outp rep_outm r30 r30b vcm 0 vddf 0 filt3
cvcm  vcm  0 0.5p
coutp outp 0 0.2p
coutm outm 0 0.2p

* driving stage, a buffer of vcm
edrv  drv   0   vcm 0 1
vinp  inp_s drv dc 0 ac 0.5
vinm  inm_s drv dc 0 ac 0.5 180
rinp  inp_s inp 1k
rinm  inm_s inm 1k

* calibration replica, outputs held at vcm as the integrators hold them
rrip  drv      rep_inp 1k
rrim  drv      rep_inm 1k
vrop  rep_outp drv 0
vrom  rep_outm drv 0

* ---------------------------------------------------------------------------
* Response
* ---------------------------------------------------------------------------
.control
set num_threads=1
set banks = 0
op
if v(r30) > 0.5*v(vdd)
  set banks = 1
end
ac dec 100 100 100meg
let response = db(v(outp) - v(outm))
meas ac gain_1k_db find response at=1k
let level = gain_1k_db - 3
meas ac fc when response=$&level fall=1
let fc_khz = fc / 1e3
let f2 = 2 * fc
meas ac gain_2fc find response at=$&f2
let a2fc_db = gain_2fc - gain_1k_db
meas ac gain_max max response from=1k to=100meg
let peak_db = gain_max - gain_1k_db
echo fc_khz = $&fc_khz
echo gain_1k_db = $&gain_1k_db
echo a2fc_db = $&a2fc_db
echo peak_db = $&peak_db

* bank switch zeros
* Each bank's plates follow its node through the series switches, so the
* plate-to-node ratio has its pole at the zero that the switches make.
if $banks = 1
  let lag3 = -180/pi * cph((v(xf.b3p) - v(xf.b3m)) / (v(xf.ap) - v(xf.am)))
  let lag1 = -180/pi * cph((v(xf.b1p) - v(xf.b1m)) / (v(xf.xp) - v(xf.xm)))
  let lag2 = -180/pi * cph((v(xf.b2p) - v(xf.b2m)) / (v(outp) - v(outm)))
  meas ac zero3 when lag3=45 cross=1
  meas ac zero1 when lag1=45 cross=1
  meas ac zero2 when lag2=45 cross=1
  let zero3_khz = zero3 / 1e3
  let zero1_khz = zero1 / 1e3
  let zero2_khz = zero2 / 1e3
  let zero_khz = min(zero3_khz, min(zero1_khz, zero2_khz))
  echo zero3_khz = $&zero3_khz
  echo zero1_khz = $&zero1_khz
  echo zero2_khz = $&zero2_khz
  echo zero_khz = $&zero_khz
end
.endc
.end
