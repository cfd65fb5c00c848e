biquad_ac: cutoff, gain and replica gm at a held code, three input common modes
* ---------------------------------------------------------------------------
* biquad_ac.sp   biquad response and replica gm at a held code
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/gm_cell.spice"
.include "$ROOT/cells/gm_array.spice"
.include "$ROOT/cells/biquad.spice"

* The default is the code that the channel reaches at ss_cold without
* mismatch, so the run shows the spread that calibration has to take out.
.param code = 49
.param cm_mv = 0

* ---------------------------------------------------------------------------
* Supply, reference and code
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

* ---------------------------------------------------------------------------
* Bias and filter
* ---------------------------------------------------------------------------
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
xreg  idac itail vcm vddf vddf vdd 0 bias_reg
xbq   inp inm outp outm rep_inp rep_inm rep_outp rep_outm 0 vddf 0 biquad
cvcm  vcm  0 0.5p
coutp outp 0 0.2p
coutm outm 0 0.2p

* driving stage, a buffer of vcm with the input common mode offset by cm
edrv  drv   0   vcm 0 1
vinp  inp_s drv dc {cm_mv*1m} ac 0.5
vinm  inm_s drv dc {cm_mv*1m} ac 0.5 180
rinp  inp_s inp 1k
rinm  inm_s inm 1k

* calibration replica
* The outputs are held at vcm, as the integrator virtual grounds hold them,
* and the sources read the replica's current.
vrip  rip_s   drv dc 0 ac 0.5
vrim  rim_s   drv dc 0 ac 0.5 180
rrip  rip_s   rep_inp 1k
rrim  rim_s   rep_inm 1k
vrop  rep_outp drv 0
vrom  rep_outm drv 0

* ---------------------------------------------------------------------------
* Response at vcm - 3 mV, vcm and vcm + 3 mV
* ---------------------------------------------------------------------------
.control
set num_threads=1
* Vectors do not outlive their plot, so the worst case is kept in variables.
set fc_error_worst = -1
set gain_error_worst = -1
foreach mv -3 0 3
  alterparam cm_mv = $mv
  if $mv lt 0
    set label = cmm3mv
  else
    if $mv gt 0
      set label = cmp3mv
    else
      set label = cm0mv
    end
  end
  reset
  ac dec 40 100 2meg
  let response = db(v(outp) - v(outm))
  let gm_side = mag(i(vrop)) + mag(i(vrom))
  meas ac gain_db find response at=1k
  let level = gain_db - 3
  meas ac fc when response=$&level fall=1
  meas ac gm find gm_side at=1k
  let fc_khz = fc / 1e3
  let gm_us = gm * 1e6
  echo fc_{$label}_khz = $&fc_khz
  echo gain_1k_{$label}_db = $&gain_db
  if $mv eq 0
    echo "gm_rep_us = $&gm_us"
    let ratio = fc_khz / gm_us
    echo "fc_per_gm_khz_us = $&ratio"
  end
  let fc_error = abs(fc_khz - 100)
  let gain_error = abs(gain_db)
  if fc_error gt $fc_error_worst
    set fc_error_worst = $&fc_error
    set fc_worst = $&fc_khz
  end
  if gain_error gt $gain_error_worst
    set gain_error_worst = $&gain_error
    set gain_worst = $&gain_db
  end
end
echo fc_khz = $fc_worst
echo gain_1k_db = $gain_worst
.endc
.end
