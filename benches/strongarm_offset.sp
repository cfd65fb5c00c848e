strongarm_offset: input offset of the comparator by a successive-approximation search
* ---------------------------------------------------------------------------
* strongarm_offset.sp   comparator input offset, searched
* ---------------------------------------------------------------------------
* vcm as the bias loop sets it at ss_cold, 0.51 V. Give --at vcm=... at
* another corner.
.param vcm   = 0.51
.param dv    = 0
.param range = 16m

* ---------------------------------------------------------------------------
* Supply, strobe and inputs
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* One decision a run. The strobe falls at 0.5 us and the decision is read
* 0.9 us later.
vstrobe strobe_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rstrobe strobe_source strobe 1k

vinp inp_source 0 {vcm + dv/2}
vinm inm_source 0 {vcm - dv/2}
rinp inp_source inp 1k
rinm inm_source inm 1k

* ---------------------------------------------------------------------------
* Comparator and load
* ---------------------------------------------------------------------------
xcomparator inp inm strobe comp vdd 0 strongarm
xload comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------
* comp goes high when inp is above inm by more than the offset. Ten steps
* over +-16 mV leave 31 uV.
.control
set num_threads=1
save comp vdd
let low = -16m
let high = 16m
let step = 1
while step le 10
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 0.5n 1.4u
  meas tran level find v(comp) at=1.4u
  let half = v(vdd)[0] / 2
  if level gt half
    let high = middle
  else
    let low = middle
  end
  * The bounds are rewritten into the new plot after each run.
  set low_text = $&low
  set high_text = $&high
  destroy all
  let low = $low_text
  let high = $high_text
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
let edge_mv = abs(offset_mv) - 15.9
if edge_mv gt 0
  echo "offset_at_range_edge = 1"
else
  echo "offset_at_range_edge = 0"
end
.endc
.end
