// ---------------------------------------------------------------------------
// tb_model_cal.sv   power-up calibration of the model with sar_ctrl
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_cal #(
    parameter int FILTER_ORDER = 2
);

    localparam real CLOCK_NS   = 1000.0;
    localparam real PG_NS      = 2000.0;
    localparam real TIMEOUT_NS = 200000.0;

    real vdd, temp_c, iptat;
    real inp = 0.0, inm = 0.0;
    real outp, outm, vcm;
    logic clk = 1'b0, pg = 1'b0;
    logic comp, done, cal_en, phi_clk, int_rst, chop, strobe;
    logic [5:0] code;
    logic range30 = 1'b0;
    int   value;

    aaf_core_model #(.FILTER_ORDER(FILTER_ORDER)) channel (
        .vdd(vdd), .temp_c(temp_c), .iptat(iptat), .inp(inp), .inm(inm),
        .outp(outp), .outm(outm), .vcm(vcm), .code(code), .cal_en(cal_en),
        .phi_clk(phi_clk), .int_rst(int_rst), .chop(chop), .strobe(strobe), .range30(range30),
        .comp(comp)
    );

    sar_ctrl controller (
        .clk(clk), .pg(pg), .comp(comp), .cal_req(1'b0), .code(code), .done(done), .cal_en(cal_en),
        .phi_clk(phi_clk), .int_rst(int_rst), .chop(chop), .strobe(strobe)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // code trajectory, one line a change
    always @(code)
        if (pg) $display("trajectory %0.3f %0d", ($realtime - PG_NS) / 1000.0, code);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))       $fatal(1, "tb_model_cal: no +vdd=");
        if (!$value$plusargs("temp=%f", temp_c))   $fatal(1, "tb_model_cal: no +temp=");
        if (!$value$plusargs("iptat=%f", iptat))   $fatal(1, "tb_model_cal: no +iptat=");
        if (FILTER_ORDER == 3) begin
            if (!$value$plusargs("range30=%d", value)) $fatal(1, "tb_model_cal: no +range30=");
            if (value != 0 && value != 1)               $fatal(1, "tb_model_cal: +range30=%0d, not 0 or 1", value);
            range30 = value[0];
        end
        wait (channel.loaded);
        $display("balance_code = %0.4f", channel.balance_code());

        #(PG_NS) pg = 1'b1;
        fork
            wait (done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        if (done !== 1'b1) $fatal(1, "tb_model_cal: done never rose");
        $display("t_done_us = %0.3f", ($realtime - PG_NS) / 1000.0);

        #(5 * CLOCK_NS);
        $display("code = %0d", code);
        $display("fc_khz = %0.4f", channel.cutoff_hz() / 1000.0);
        $display("gain_db = %0.4f", channel.gain_db());
        $finish;
    end

endmodule
