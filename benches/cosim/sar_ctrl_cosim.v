// ---------------------------------------------------------------------------
// sar_ctrl_cosim.v   sar_ctrl on two vectors for d_cosim
// ---------------------------------------------------------------------------
// vlnggen reorders scalar ports, so the pins travel as one input and one
// output vector. In the d_cosim instance the first node is the top bit.
module sar_ctrl_cosim (
    input  wire [3:0]  pins_in,
    output wire [11:0] pins_out
);

    sar_ctrl controller (
        .clk     (pins_in[3]),
        .pg      (pins_in[2]),
        .comp    (pins_in[1]),
        .cal_req (pins_in[0]),
        .code    (pins_out[11:6]),
        .done    (pins_out[5]),
        .cal_en  (pins_out[4]),
        .phi_clk (pins_out[3]),
        .int_rst (pins_out[2]),
        .chop    (pins_out[1]),
        .strobe  (pins_out[0])
    );

endmodule
