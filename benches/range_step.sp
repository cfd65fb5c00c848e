range_step: output common mode and vddf through a range change and back
* ---------------------------------------------------------------------------
* range_step.sp   range change at a held code
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/gm_cell.spice"
.include "$ROOT/cells/gm_array3.spice"
.include "$ROOT/cells/filt3.spice"
.include "$ROOT/cells/cal_int.spice"
.include "$ROOT/cells/aaf3_core.spice"

* the code that the channel reaches at tt
.param code = 34
.param t_rise = 60u
.param t_fall = 260u
.param t_stop = 460u

* ---------------------------------------------------------------------------
* Supply, reference and held controller pins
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

* front end parked, as after done
rcal  0 cal_en  1k
rphi  0 phi_clk 1k
rrst  0 int_rst 1k
rchop 0 chop    1k
rstb  0 strobe  1k
ccomp comp 0 5f

* range request through a kit buffer
vrange rng_s 0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
xrange rng_s 0 0 vdd vdd range30 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Core and its loads
* ---------------------------------------------------------------------------
xcore vdd 0 inp inm outp outm vcm iptat code5 code4 code3 code2 code1 code0
+ cal_en phi_clk int_rst chop strobe comp range30 aaf3_core
cvcm  vcm  0 0.5p
coutp outp 0 0.2p
coutm outm 0 0.2p

* driving stage, a buffer of vcm
edrv  drv 0 vcm 0 1
rinp  drv inp 1k
rinm  drv inm 1k

* ---------------------------------------------------------------------------
* Excursion and settling after each step
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(outp) v(outm) v(xcore.vddf) v(vcm)
tran 20n 460u 0 100n
let cm = (v(outp) + v(outm)) / 2
let rail = v(xcore.vddf)
let vcm = v(vcm)
let t_rise = 60u
let t_fall = 260u
let t_stop = 460u

* Each final value is the mean over the last 10 us before the next step.
foreach signal cm rail vcm
  foreach step 1 2
    if $step = 1
      set label = rise
      let t_from = t_rise
      let t_to = t_fall
    else
      set label = fall
      let t_from = t_fall
      let t_to = t_stop
    end
    let t_end = t_to - 10u
    meas tran final avg {$signal} from=$&t_end to=$&t_to
    let deviation = abs({$signal} - final)
    meas tran peak max deviation from=$&t_from to=$&t_to
    let peak_mv = peak * 1e3
    let settle_us = 0
    if peak > 1m
      meas tran t_last when deviation=1m fall=last from=$&t_from to=$&t_to
      let settle_us = (t_last - t_from) * 1e6
    end
    echo {$signal}_{$label}_peak_mv = $&peak_mv
    echo {$signal}_{$label}_settle_us = $&settle_us
  end
end
.endc
.end
