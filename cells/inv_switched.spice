* ---------------------------------------------------------------------------
* inv_switched.spice   unit inverter on the filter's switched rail
* ---------------------------------------------------------------------------
.subckt inv_switched in out vfilt vddf vss
* inv_unit's devices, with the pfet source on vfilt and its well on vddf,
* so that the well stays biased while the filter rail is switched off
xn out in vss   vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp out in vfilt vddf sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends inv_switched
