* ---------------------------------------------------------------------------
* bias_reg.spice   constant-gm regulator of the vddf rail
* ---------------------------------------------------------------------------
.subckt bias_reg iout itail vcm vddf vsense vdd vss

* reference diode
* iout and vcm are one net, joined by a short poly strap.
xstrap iout vcm sky130_fd_pr__res_generic_po w=0.33 l=2
* the unit nfet, so vcm is the trip point at the DAC current
xref   vcm  vcm  vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* replica and its load
* Both sit on the Kelvin sense of the rail, not on the pass device drain.
xrep   vcm  rep  vsense vss inv_unit
xload  rep  rep  vsense vss inv_unit

* error amplifier
* Every device of the pair and the mirror is self-cascoded, because the pass
* gate sits 0.24 V below the mirror diode at ss_cold and 0.36 V above it at
* ff_hot, and the plain 20/2 pair and 1/16 mirror turned that into a loop
* offset of -1.1 to +1.3 mV. The pair bulk sits on vdd. Body effect lifts the
* tail at ff_hot, where the pass gate must rise to about 1 V, and vanishes at
* ss_cold, where the tail is already within 0.1 V of vdd.
* pair, 20/2 for a light gate load on rep
xpa    pair_a rep    itail  vdd  sky130_fd_pr__pfet_01v8 w=20 l=2   nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
xpb    pair_b vcm    itail  vdd  sky130_fd_pr__pfet_01v8 w=20 l=2   nf=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
* pair cascodes
* Ten times the pair's W/L holds the pair drains 0.12 to 0.16 V below the
* tail, which leaves the cascode saturated up to a pass gate of about 1 V.
* Each takes the gate of its own pair device. With both gates on vcm the
* rep side was cut off while rep started far below vcm, and the loop took
* 26 us to start at ss_cold.
xpac   mirror rep    pair_a vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpbc   gate   vcm    pair_b vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* mirror, 1/16 for matching at the area of a 4/4
xna    sink_a mirror vss    vss  sky130_fd_pr__nfet_01v8 w=1  l=16  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
xnb    sink_b mirror vss    vss  sky130_fd_pr__nfet_01v8 w=1  l=16  nf=1 ad=0.29 as=0.29 pd=2.58   ps=2.58
* mirror cascodes
* 80 times the mirror's W/L lifts its drains to 0.13 V at ss_cold and 0.20 V
* at ff_hot, well below the lowest pass gate of 0.37 V (ss_cold, code 63,
* calibration on). A 20/4 cut the offset by a further third but cost 4
* degrees of margin at code 0.
xnac   mirror mirror sink_a vss  sky130_fd_pr__nfet_01v8 w=10 l=2   nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58
xnbc   gate   mirror sink_b vss  sky130_fd_pr__nfet_01v8 w=10 l=2   nf=1 ad=2.9  as=2.9  pd=20.58  ps=20.58

* pass device
* 20/1 holds the gate near 0.44 V at ss_cold, where the long mirror still
* pulls it in every mismatch sample (10/1 needed 0.40 V and lost
* regulation in one sample at code 63), and near 1.0 V at ff_hot. At
* ff_hot and code 0 it rises to 1.05 V, where the pair cascodes leave
* saturation and the offset grows to about 0.13 mV.
xpass  vddf gate vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation and rail capacitors
* Cc, 1.7 pF to vdd, dominant pole
* The zero resistor, about 450 kohm, adds phase near crossover. Without it
* the margin at code 0 with the calibration replica parked was 41 degrees,
* and a larger Cc slowed the start-up past its limit.
xcc    zero vdd  sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xrz    gate zero vss sky130_fd_pr__res_high_po w=0.35 l=500
* Cvddf, 2 pF
xcf    vddf vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire load estimate
cw_rep    rep    vss 4f
cw_mirror mirror vss 3f
cw_pair_a pair_a vss 2f
cw_pair_b pair_b vss 2f
cw_sink_a sink_a vss 1f
cw_sink_b sink_b vss 1f
cw_gate   gate   vss 5f
cw_zero   zero   vss 3f
cw_itail  itail  vss 3f
.ends bias_reg
