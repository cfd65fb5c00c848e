* ---------------------------------------------------------------------------
* integrator_common.spice   calibration integrators' loop gain at the summing nodes, either filter
* ---------------------------------------------------------------------------
* Bias, filter replica and the calibration front end
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/cal_int.spice"

.param code = 32
.param chop = 0

* supply
vsup  vdd    0       {vdd}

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

* driving stage, a buffer of vcm
edrv  drv  0 vcm 0 1
rinp  drv  inp     1k
rinm  drv  inm     1k

* bias and filter, connected as in aaf_core
xdac  iptat code5 code4 code3 code2 code1 code0 idac itail vdd 0 idac6
xreg  idac itail vcm vddf vddf vdd 0 bias_reg
* filter from the including deck
cvcm  vcm      0 0.5p
coutp outp     0 0.2p
coutm outm     0 0.2p

* ---------------------------------------------------------------------------
* Front end during integration
* ---------------------------------------------------------------------------
* cal_en high, reset open, phi2 on (phi_clk low), comparator reset with
* strobe high. chop low selects Ci exchange A, high exchange B.
vcal  cal_s 0 {vdd}
vchp  chp_s 0 {vdd*chop}
rcal  cal_s   cal_en  1k
rrst  int_rst 0       1k
rchop chp_s   chop    1k
rphi  phi_clk 0       1k
rstb  strobe  vdd     1k
xclock phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint   sum_p sum_m amp_p amp_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp  intp intm strobe comp vdd 0 strongarm

* wire load estimate of aaf_core
cw_vddf    vddf    0 80f
cw_rep_inp rep_inp 0 20f
cw_rep_inm rep_inm 0 20f
cw_sum_p   sum_p   0 30f
cw_sum_m   sum_m   0 30f
cw_intp    intp    0 10f
cw_intm    intm    0 10f
cw_phi1    phi1    0 20f
cw_phi1b   phi1b   0 20f
cw_phi2    phi2    0 20f
cw_phi2b   phi2b   0 20f

* ---------------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------------
* A series source between each summing node and its unit gates, and a
* current source into the summing node. Both are zero at DC, and each AC
* run drives one kind on one side or both.
vbrkp amp_p sum_p dc 0 ac 0
vbrkm amp_m sum_m dc 0 ac 0
iinjp 0     sum_p dc 0 ac 0
iinjm 0     sum_m dc 0 ac 0

* DC hold
* With the reset open nothing sets the integrators' DC state, so each
* output is held on its summing node by 1 TH, a short at DC as the reset
* is, and open above 1 Hz.
lholdp intp sum_p 1T
lholdm intm sum_m 1T

* ---------------------------------------------------------------------------
* Return ratios at three codes, both Ci exchanges and four breaks
* ---------------------------------------------------------------------------
* Each break is a weighting of the two sides: p alone (m closed), m alone
* (p closed), differential and common mode. The voltage run writes the
* returned and the driven voltage, the current run the currents into the
* summing-node side and the gate side, each weighted in the same way.
.control
set wr_vecnames
set wr_singlescale
option numdgt = 7

* Only the nets that the figures read are kept, and each case's plots are
* dropped once written, so the 48 sweeps do not pile up every node.
save sum_p sum_m intp intm vddf amp_p amp_m vbrkp#branch vbrkm#branch

foreach code 0 32 63
  foreach chop 0 1
    alterparam code = $code
    alterparam chop = $chop
    reset
    if $chop = 1
      set state = b
    else
      set state = a
    end
    op
    let sum_p_v = v(sum_p)
    let sum_m_v = v(sum_m)
    let intp_v = v(intp)
    let intm_v = v(intm)
    let vddf_v = v(vddf)
    echo c{$code}_{$state}: sum_p $&sum_p_v sum_m $&sum_m_v intp $&intp_v intm $&intm_v vddf $&vddf_v

    foreach index 1 2 3 4
      set wp = 1
      set wm = 1
      set size = 1
      set phase = 0
      set mode = cm
      if $index = 1
        set wm = 0
        set size = 0
        set mode = p
      end
      if $index = 2
        set wp = 0
        set mode = m
      end
      if $index = 3
        set wm = -1
        set phase = 180
        set mode = dm
      end
      set name = loop_c{$code}_{$state}_{$mode}

      alter @vbrkp[acmag] = $wp
      alter @vbrkm[acmag] = $size
      alter @vbrkm[acphase] = $phase
      ac dec 20 100 1e9
      let vx = ($wp) * v(sum_p) + ($wm) * v(sum_m)
      let vy = ($wp) * v(amp_p) + ($wm) * v(amp_m)
      wrdata {$name}_v.txt vx vy
      alter @vbrkp[acmag] = 0
      alter @vbrkm[acmag] = 0

      alter @iinjp[acmag] = $wp
      alter @iinjm[acmag] = $size
      alter @iinjm[acphase] = $phase
      ac dec 20 100 1e9
      let ix = ($wp) * (($wp) + i(vbrkp)) + ($wm) * (($wm) + i(vbrkm))
      let iy = -(($wp) * i(vbrkp) + ($wm) * i(vbrkm))
      wrdata {$name}_i.txt ix iy
      alter @iinjp[acmag] = 0
      alter @iinjm[acmag] = 0
      echo wrote $name
      destroy all
    end
  end
end
.endc
.end
