* ---------------------------------------------------------------------------
* controller.spice   sar_ctrl in d_cosim with kit output buffers
* ---------------------------------------------------------------------------
* The library path is a global .param so that a plain run can point it at
* its own tree with alterparam and reset before the first analysis (ngspice
* does not expand $ROOT itself, while the sign-off tool does).
.param cosim_library = "$ROOT/build/cosim/sar_ctrl_cosim.so"

* cal_req is taken only while done is high. It drops done and repeats the
* power-up wait and search, and cal_en switches the filter off meanwhile, so
* its output must be ignored until it has settled after done returns.
.subckt controller clk pg comp cal_req code5 code4 code3 code2 code1 code0
+ done cal_en phi_clk int_rst chop strobe vdd vss

* input bridges
aclk    [%vd(clk vss)]     [clk_d]     input_bridge
apg     [%vd(pg vss)]      [pg_d]      input_bridge
acomp   [%vd(comp vss)]    [comp_d]    input_bridge
areq    [%vd(cal_req vss)] [cal_req_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* verilated controller
actrl [clk_d pg_d comp_d cal_req_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d
+  done_d cal_en_d phi_clk_d int_rst_d chop_d strobe_d] sar_ctrl_cosim
.model sar_ctrl_cosim d_cosim simulation={cosim_library}

* output bridges
adac [code5_d code4_d code3_d code2_d code1_d code0_d
+     done_d cal_en_d phi_clk_d int_rst_d chop_d strobe_d]
+    [code5_a code4_a code3_a code2_a code1_a code0_a
+     done_a cal_en_a phi_clk_a int_rst_a chop_a strobe_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n

* pin drivers
xcode5   code5_a   vss vss vdd vdd code5   sky130_fd_sc_hd__buf_2
xcode4   code4_a   vss vss vdd vdd code4   sky130_fd_sc_hd__buf_2
xcode3   code3_a   vss vss vdd vdd code3   sky130_fd_sc_hd__buf_2
xcode2   code2_a   vss vss vdd vdd code2   sky130_fd_sc_hd__buf_2
xcode1   code1_a   vss vss vdd vdd code1   sky130_fd_sc_hd__buf_2
xcode0   code0_a   vss vss vdd vdd code0   sky130_fd_sc_hd__buf_2
xdone    done_a    vss vss vdd vdd done    sky130_fd_sc_hd__buf_2
xcal_en  cal_en_a  vss vss vdd vdd cal_en  sky130_fd_sc_hd__buf_2
xphi_clk phi_clk_a vss vss vdd vdd phi_clk sky130_fd_sc_hd__buf_2
xint_rst int_rst_a vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
xchop    chop_a    vss vss vdd vdd chop    sky130_fd_sc_hd__buf_2
xstrobe  strobe_a  vss vss vdd vdd strobe  sky130_fd_sc_hd__buf_2
.ends controller
