* ---------------------------------------------------------------------------
* clkgen.spice     non-overlapping phases for the switched capacitor
* ---------------------------------------------------------------------------
.subckt clkgen phi_clk phi1 phi1b phi2 phi2b vdd vss

* phase gates
* Each phase opens only after the other's delayed complement has risen.
xclkb   phi_clk vss vss vdd vdd clkb  sky130_fd_sc_hd__inv_1
xgate1  phi_clk late2 vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1
xgate2  clkb    late1 vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_1

* outputs
xphi1   n1    vss vss vdd vdd phi1  sky130_fd_sc_hd__inv_1
xphi1b  phi1  vss vss vdd vdd phi1b sky130_fd_sc_hd__inv_1
xphi2   n2    vss vss vdd vdd phi2  sky130_fd_sc_hd__inv_1
xphi2b  phi2  vss vss vdd vdd phi2b sky130_fd_sc_hd__inv_1

* non-overlap delays
* Kit gate delays are near 0.1 ns, so 0.36 Mohm into 60 fF sets the gap
* (14 ns at tt). Two inverters square up the slow ramp. The small capacitor
* keeps the charge drawn each edge, and so the supply current, low.
xr1     n1    ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=350
xc1     ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsq1a   ramp1 vss vss vdd vdd sq1   sky130_fd_sc_hd__inv_1
xsq1b   sq1   vss vss vdd vdd late1 sky130_fd_sc_hd__inv_1
xr2     n2    ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=350
xc2     ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsq2a   ramp2 vss vss vdd vdd sq2   sky130_fd_sc_hd__inv_1
xsq2b   sq2   vss vss vdd vdd late2 sky130_fd_sc_hd__inv_1

* wire load estimate
cw_clkb  clkb  vss 2f
cw_n1    n1    vss 3f
cw_n2    n2    vss 3f
cw_ramp1 ramp1 vss 2f
cw_ramp2 ramp2 vss 2f
cw_sq1   sq1   vss 2f
cw_sq2   sq2   vss 2f
cw_late1 late1 vss 2f
cw_late2 late2 vss 2f
.ends clkgen
