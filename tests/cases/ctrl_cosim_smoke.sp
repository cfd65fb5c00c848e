ctrl_cosim_smoke: sar_ctrl in d_cosim against a behavioural plant
* ---------------------------------------------------------------------------
* ctrl_cosim_smoke.sp   calibration search against fixed targets
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include "$ROOT/benches/cosim/controller.spice"
.temp 27
.param vdd = 1.8

* ---------------------------------------------------------------------------
* Supply, clock and power-good
* ---------------------------------------------------------------------------
vsupply vdd 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock  clock_source clk 1k
cclock  clk 0 20f

* One search a slot of 110 us: pg rises 2.3 us into the slot and falls at
* 105.3 us, between clock edges. The last slot is 200 us long and holds a
* second search after a request.
vpg pg_source 0 pwl(
+    0      0      2.3u   0      2.31u  {vdd}  105.3u {vdd}  105.31u 0
+  112.3u   0    112.31u {vdd}  215.3u {vdd}  215.31u 0
+  222.3u   0    222.31u {vdd}  325.3u {vdd}  325.31u 0
+  332.3u   0    332.31u {vdd}  435.3u {vdd}  435.31u 0
+  442.3u   0    442.31u {vdd}  545.3u {vdd}  545.31u 0
+  552.3u   0    552.31u {vdd}  655.3u {vdd}  655.31u 0
+  662.3u   0    662.31u {vdd}  765.3u {vdd}  765.31u 0
+  772.3u   0    772.31u {vdd}  965.3u {vdd}  965.31u 0)
rpg pg_source pg 1k
cpg pg 0 20f

* Re-calibration requests, one clock cycle long between clock edges: one in
* the second slot's search, which must be ignored, and one after the first
* done of the last slot.
vreq req_source 0 pwl(
+    0      0    152.25u  0    152.26u {vdd}  153.25u {vdd}  153.26u 0
+  866.25u  0    866.26u {vdd}  867.25u {vdd}  867.26u 0)
rreq req_source cal_req 1k
creq cal_req 0 20f

* ---------------------------------------------------------------------------
* Plant
* ---------------------------------------------------------------------------
* Targets 1, 31, 32, 33 and 62, then 99 and -9, which hold comp high and
* low. They change only while pg is low, except in the last slot, where the
* target moves from 20 to 41 between its first done and the request.
vtarget target 0 pwl(
+    0     1    108u   1    108.1u  31   218u  31   218.1u  32
+  328u   32    328.1u 33   438u   33    438.1u 62   548u  62
+  548.1u 99    658u   99   658.1u -9    768u  -9    768.1u 20
+  864u   20    864.1u 41)

bsum sum 0 v = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2)
+              + 2*v(code1) + v(code0)) / {vdd}
bcomp comp_source 0 v = {vdd} * 0.5 * (1 + tanh(20 * (v(target) + 0.5 - v(sum))))
rcomp comp_source comp 10k
ccomp comp 0 20f

* ---------------------------------------------------------------------------
* Controller and pin loads
* ---------------------------------------------------------------------------
xcontroller clk pg comp cal_req code5 code4 code3 code2 code1 code0
+ done cal_en phi_clk int_rst chop strobe vdd 0 controller

cload5   code5   0 50f
cload4   code4   0 50f
cload3   code3   0 50f
cload2   code2   0 50f
cload1   code1   0 50f
cload0   code0   0 50f
cdone    done    0 50f
ccal_en  cal_en  0 50f
cphi_clk phi_clk 0 50f
cint_rst int_rst 0 50f
cchop    chop    0 50f
cstrobe  strobe  0 50f

.control
set num_threads=1

* ngspice expands $ROOT in an include path but not in a parameter, so the
* library path is taken from the environment and the circuit parsed again
* before any analysis.
setcs cosim_library = "$ROOT/build/cosim/sar_ctrl_cosim.so"
alterparam cosim_library = "$cosim_library"
reset

save clk pg comp cal_req code5 code4 code3 code2 code1 code0 done cal_en
+ phi_clk int_rst chop strobe
tran 10n 975u

set wr_singlescale
set wr_vecnames
option numdgt = 6
wrdata ctrl_cosim_smoke.txt clk pg comp cal_req code5 code4 code3 code2 code1
+ code0 done cal_en phi_clk int_rst chop strobe
.endc
.end
