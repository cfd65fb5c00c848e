* ---------------------------------------------------------------------------
* strongarm.spice   clocked comparator, PMOS inputs, SR latch
* ---------------------------------------------------------------------------
.subckt strongarm inp inm strobe comp vdd vss

* tail
* on while strobe is low, no static current while it is high
xtail  tail   strobe vdd    vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58

* input pair
* 96 um2 a device gives sigma(Vt) = 5.86 mV.um / sqrt(96 um2) = 0.60 mV, so
* the pair offset is sqrt(2) * 0.60 = 0.85 mV, 2.5 mV at 3 sigma. L = 1 for
* current at ss_cold, where the inputs at vcm leave Vsg near the threshold.
* Each input loads its integrator with about 0.8 pF.
xinp   drainp inp    tail   vdd sky130_fd_pr__pfet_01v8 w=96 l=1    nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
xinm   drainm inm    tail   vdd sky130_fd_pr__pfet_01v8 w=96 l=1    nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* regenerative pair, pmos
* A Vt step here moves the input trip point by 0.06 of the step at tt and
* 0.025 at ss_cold, so the pair's 2.9 mV sigma adds 0.18 mV at the input.
xlatp  outp   outm   drainp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58
xlatm  outm   outp   drainm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5  nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58

* regenerative pair, nmos
* 0.03 of a Vt step reaches the input, 0.07 mV from the pair's 2.4 mV sigma
xlanp  outp   outm   vss    vss sky130_fd_pr__nfet_01v8 w=8  l=0.5  nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58
xlanm  outm   outp   vss    vss sky130_fd_pr__nfet_01v8 w=8  l=0.5  nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58

* reset switches
* small, every node is cleared within a few ns of the strobe rise
xrsdp  drainp strobe vss    vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xrsdm  drainm strobe vss    vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xrsop  outp   strobe vss    vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58
xrsom  outm   strobe vss    vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* set and reset drive
* outm wins when v(inp) > v(inm) and sets comp.
xsetb  outm    vss vss vdd vdd set_b           sky130_fd_sc_hd__inv_1
xrstb  outp    vss vss vdd vdd reset_b         sky130_fd_sc_hd__inv_1

* SR latch
* Both inputs rest high during reset, so the last decision is held.
xlatq  set_b   comp_b vss vss vdd vdd comp    sky130_fd_sc_hd__nand2_1
xlatqb reset_b comp   vss vss vdd vdd comp_b  sky130_fd_sc_hd__nand2_1

* wire load estimate
cw_tail    tail    vss 4f
cw_drainp  drainp  vss 3f
cw_drainm  drainm  vss 3f
cw_outp    outp    vss 3f
cw_outm    outm    vss 3f
cw_set_b   set_b   vss 2f
cw_reset_b reset_b vss 2f
cw_comp_b  comp_b  vss 2f
.ends strongarm
