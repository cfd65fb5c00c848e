// ---------------------------------------------------------------------------
// tb_model_point.sv   the model's cutoff and gain at a held code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_point #(
    parameter int FILTER_ORDER = 2
);

    real vdd, temp_c, iptat;
    real inp = 0.0, inm = 0.0;
    real outp, outm, vcm;
    logic [5:0] code;
    logic range30 = 1'b0;
    logic comp;
    int value;

    aaf_core_model #(.FILTER_ORDER(FILTER_ORDER)) channel (
        .vdd(vdd), .temp_c(temp_c), .iptat(iptat), .inp(inp), .inm(inm),
        .outp(outp), .outm(outm), .vcm(vcm), .code(code), .cal_en(1'b0),
        .phi_clk(1'b0), .int_rst(1'b1), .chop(1'b0), .strobe(1'b1), .range30(range30), .comp(comp)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))     $fatal(1, "tb_model_point: no +vdd=");
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "tb_model_point: no +temp=");
        if (!$value$plusargs("iptat=%f", iptat)) $fatal(1, "tb_model_point: no +iptat=");
        if (!$value$plusargs("code=%d", value))  $fatal(1, "tb_model_point: no +code=");
        code = value[5:0];
        if (FILTER_ORDER == 3) begin
            if (!$value$plusargs("range30=%d", value)) $fatal(1, "tb_model_point: no +range30=");
            if (value != 0 && value != 1)               $fatal(1, "tb_model_point: +range30=%0d, not 0 or 1", value);
            range30 = value[0];
        end
        wait (channel.loaded);
        #1;
        $display("fc_khz = %0.4f", channel.cutoff_hz() / 1000.0);
        $display("gain_db = %0.4f", channel.gain_db());
        $display("a2fc_db = %0.4f", channel.attenuation_db(2.0 * channel.cutoff_hz()));
        $finish;
    end

endmodule
