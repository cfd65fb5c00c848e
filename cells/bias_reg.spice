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
* The pass gate follows vdd, 0.36 V over the supply range, and the loop
* offset moves by that swing over the amplifier's gain. Both halves are
* sized for drain conductance alone, within five devices.
* The pair bulk sits on vdd. Body effect lifts the tail at ff_hot, where the
* pass gate must rise to about 1 V, and vanishes at ss_cold, where the tail
* is within 0.05 V of vdd at 1.62 V. L = 4 halves the drain conductance of
* L = 2 and is the longest of its model bin, as the bins above it give a
* pfet this wide five to seven times more.
xpa    mirror rep  itail vdd   sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpb    gate   vcm  itail vdd   sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long narrow mirror for gain
* At 0.55/20 the mirror is in strong inversion and its drain conductance is
* under half that of 1/16 or 1/20. Narrower falls in the 0.42 um bin, whose
* channel-length modulation term turns negative at ss_cold.
xna    mirror mirror vss vss  sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnb    gate   mirror vss vss  sky130_fd_pr__nfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pass device
* 20/1 holds the gate near 0.44 V at ss_cold, where the long mirror still
* pulls it in every mismatch sample (10/1 needed 0.40 V and lost
* regulation in one sample at code 63), and near 1.0 V at ff_hot, under
* the amplifier's ceiling of about 1.2 V.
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
cw_gate   gate   vss 5f
cw_zero   zero   vss 3f
cw_itail  itail  vss 3f
.ends bias_reg
