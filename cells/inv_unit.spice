* ---------------------------------------------------------------------------
* inv_unit.spice   unit inverter, the device pair behind every gm
* ---------------------------------------------------------------------------
.subckt inv_unit in out vddf vss
* weak inversion at 40 nA, gm about 1 uS, trip point at vcm
xn out in vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twice the width for the lower pmos mobility, gm about 0.85 uS
xp out in vddf vddf sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends inv_unit
