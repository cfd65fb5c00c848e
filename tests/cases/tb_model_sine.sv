// ---------------------------------------------------------------------------
// tb_model_sine.sv   the model's filter in time at one sine frequency
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_sine #(
    parameter int FILTER_ORDER = 2
);

    localparam real PI        = 3.14159265358979;
    localparam real AMPLITUDE = 0.01;
    localparam int  SETTLE    = 20;       // periods before the peak is taken
    localparam int  MEASURE   = 2;

    real vdd = 1.8, temp_c = 27.0, iptat = 40e-9;
    real inp = 0.0, inm = 0.0;
    real outp, outm, vcm;
    logic [5:0] code = 6'd32;
    logic range30 = 1'b0;
    logic comp;
    real ratio, freq, peak;
    int value;

    aaf_core_model #(.FILTER_ORDER(FILTER_ORDER)) channel (
        .vdd(vdd), .temp_c(temp_c), .iptat(iptat), .inp(inp), .inm(inm),
        .outp(outp), .outm(outm), .vcm(vcm), .code(code), .cal_en(1'b0),
        .phi_clk(1'b0), .int_rst(1'b1), .chop(1'b0), .strobe(1'b1), .range30(range30), .comp(comp)
    );

    initial begin
        if (!$value$plusargs("ratio=%f", ratio)) $fatal(1, "tb_model_sine: no +ratio=");
        if ($value$plusargs("range30=%d", value)) range30 = value[0];
        wait (channel.loaded);
        #1;
        freq = ratio * channel.cutoff_hz();
        peak = 0.0;
        for (real time_ns = 0.0; time_ns < (SETTLE + MEASURE) * 1.0e9 / freq; time_ns += 1.0) begin
            inp = AMPLITUDE / 2.0 * $sin(2.0 * PI * freq * time_ns * 1.0e-9);
            inm = -inp;
            #1;
            if (time_ns > SETTLE * 1.0e9 / freq && outp - outm > peak) peak = outp - outm;
        end
        $display("fc_khz = %0.4f", channel.cutoff_hz() / 1000.0);
        $display("amplitude_db = %0.4f", 20.0 * $log10(peak / AMPLITUDE));
        $finish;
    end

endmodule
