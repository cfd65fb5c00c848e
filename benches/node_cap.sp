node_cap: whole capacitance of each integrating node and of Cs, channel and variant
* ---------------------------------------------------------------------------
* node_cap.sp   whole capacitance of each integrating node and of Cs
* ---------------------------------------------------------------------------
.include "$ROOT/cells/bias_reg.spice"
.include "$ROOT/cells/gm_cell.spice"
.include "$ROOT/cells/gm_array.spice"
.include "$ROOT/cells/biquad.spice"
.include "$ROOT/cells/gm_array3.spice"
.include "$ROOT/cells/filt3.spice"

.param code = 34
.param range30 = 0

* ---------------------------------------------------------------------------
* Supply, reference and code
* ---------------------------------------------------------------------------
vsup  vdd 0 {vdd}
biptat1 iptat1 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat1),0)/0.025))
biptat3 iptat3 0 i = {40n*(temper+273.15)/300.15} * (1 - exp(-max(v(iptat3),0)/0.025))

vc5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vc0 code0 0 {vdd*(code           - 2*floor(code/2))}
vr30  r30  0 {vdd*range30}
vr30b r30b 0 {vdd*(1 - range30)}

* ---------------------------------------------------------------------------
* Channel and variant, each on its own bias
* ---------------------------------------------------------------------------
xdac1 iptat1 code5 code4 code3 code2 code1 code0 idac1 itail1 vdd 0 idac6
xreg1 idac1 itail1 vcm1 vddf1 vddf1 vdd 0 bias_reg
xbq   inp1 inm1 outp1 outm1 vcm1 vcm1 vcm1 vcm1 0 vddf1 0 biquad
cvcm1 vcm1 0 0.5p
coutp1 outp1 0 0.2p
coutm1 outm1 0 0.2p
einp1 inp1 0 vcm1 0 1
einm1 inm1 0 vcm1 0 1

* Cs between its switches, both phases off, on the channel's rail
xsc   vdd 0 0 vdd 0 vdd rep_inp1 rep_inm1 vcm1 vcm1 vddf1 vdd 0 cal_sc

xdac3 iptat3 code5 code4 code3 code2 code1 code0 idac3 itail3 vdd 0 idac6
xreg3 idac3 itail3 vcm3 vddf3 vddf3 vdd 0 bias_reg
xf    inp3 inm3 outp3 outm3 vcm3 vcm3 vcm3 vcm3 r30 r30b vcm3 0 vddf3 0 filt3
cvcm3 vcm3 0 0.5p
coutp3 outp3 0 0.2p
coutm3 outm3 0 0.2p
einp3 inp3 0 vcm3 0 1
einm3 inm3 0 vcm3 0 1

* ---------------------------------------------------------------------------
* Node holds
* ---------------------------------------------------------------------------
* Open for the operating point, then closed onto sources at that point, so
* that each node's current under a differential drive reads its capacitance
* with every other node held still.
vhp_x1 hp_x1 0 dc 0 ac 0
vhm_x1 hm_x1 0 dc 0 ac 0
rhp_x1 hp_x1 xbq.xp 1t
rhm_x1 hm_x1 xbq.xm 1t
vhp_y1 hp_y1 0 dc 0 ac 0
vhm_y1 hm_y1 0 dc 0 ac 0
rhp_y1 hp_y1 outp1 1t
rhm_y1 hm_y1 outm1 1t
vhp_a3 hp_a3 0 dc 0 ac 0
vhm_a3 hm_a3 0 dc 0 ac 0
rhp_a3 hp_a3 xf.ap 1t
rhm_a3 hm_a3 xf.am 1t
vhp_x3 hp_x3 0 dc 0 ac 0
vhm_x3 hm_x3 0 dc 0 ac 0
rhp_x3 hp_x3 xf.xp 1t
rhm_x3 hm_x3 xf.xm 1t
vhp_y3 hp_y3 0 dc 0 ac 0
vhm_y3 hm_y3 0 dc 0 ac 0
rhp_y3 hp_y3 outp3 1t
rhm_y3 hm_y3 outm3 1t

* Cs floats with both phases off, so its holds take vcm, the trip point at
* which its plates sit during a transfer.
vhp_cs hp_cs 0 dc 0 ac 0
vhm_cs hm_cs 0 dc 0 ac 0
rhp_cs hp_cs xsc.csx 1t
rhm_cs hm_cs xsc.csy 1t

* one MIM unit alone
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* Capacitances at the held point
* ---------------------------------------------------------------------------
.control
set num_threads=1
let fprobe = 10e3
op
let vp = v(xbq.xp)
alter @vhp_x1[dc] = $&vp
let vm = v(xbq.xm)
alter @vhm_x1[dc] = $&vm
let vp = v(outp1)
alter @vhp_y1[dc] = $&vp
let vm = v(outm1)
alter @vhm_y1[dc] = $&vm
let vp = v(xf.ap)
alter @vhp_a3[dc] = $&vp
let vm = v(xf.am)
alter @vhm_a3[dc] = $&vm
let vp = v(xf.xp)
alter @vhp_x3[dc] = $&vp
let vm = v(xf.xm)
alter @vhm_x3[dc] = $&vm
let vp = v(outp3)
alter @vhp_y3[dc] = $&vp
let vm = v(outm3)
alter @vhm_y3[dc] = $&vm
let vp = v(vcm1)
alter @vhp_cs[dc] = $&vp
alter @vhm_cs[dc] = $&vp
foreach node x1 y1 a3 x3 y3 cs
  alter @rhp_{$node}[resistance] = 1m
  alter @rhm_{$node}[resistance] = 1m
end
foreach node x1 y1 a3 x3 y3 cs
  alter @vhp_{$node}[acmag] = 0.5
  alter @vhm_{$node}[acmag] = 0.5
  alter @vhm_{$node}[acphase] = 180
  ac lin 1 $&fprobe $&fprobe
  let c_pf = imag(i(vhm_{$node}) - i(vhp_{$node})) / (4*pi*$&fprobe) * 1e12
  let unit_pf = imag(-i(vunit)) / (2*pi*$&fprobe) * 1e12
  echo c_{$node}_pf = $&c_pf
  set c_{$node} = "$&c_pf"
  alter @vhp_{$node}[acmag] = 0
  alter @vhm_{$node}[acmag] = 0
end
echo unit_pf = $&unit_pf
* C1 over Cs sets the calibrated cutoff, so it must hold over the corners.
let ratio = $c_x1 / $c_cs
echo c1_over_cs = $&ratio
.endc
.end
