// ---------------------------------------------------------------------------
// aaf_core_standin.sv   front-end stand-in for the controller bench
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module aaf_core_model (
    input  real        vdd,
    input  real        temp_c,
    input  real        iptat,
    input  real        inp,
    input  real        inm,
    output real        outp,
    output real        outm,
    output real        vcm,
    input  logic [5:0] code,
    input  logic       cal_en,
    input  logic       phi_clk,
    input  logic       int_rst,
    input  logic       chop,
    input  logic       strobe,
    output logic       comp
);

    localparam real VOLTS_PER_LSB = 3.0e-3;   // each clock of integration
    localparam real COMP_DELAY_NS = 300.0;

    real comp_offset = 0.0;
    real balance     = 32.0;
    real v_int       = 0.0;

    task automatic place_balance(input real code_value);
        balance = code_value;
    endtask

    function automatic real balance_code();
        return balance;
    endfunction

    function automatic real cutoff_hz();
        return 100.0e3 * (32.0 + code) / (32.0 + balance);
    endfunction

    function automatic real gain_db();
        return 0.0;
    endfunction

    assign vcm  = 0.9;
    assign outp = vcm + (inp - inm) / 2.0;
    assign outm = vcm - (inp - inm) / 2.0;

    always @(posedge phi_clk or posedge int_rst or negedge cal_en)
        if (int_rst || !cal_en) v_int = 0.0;
        else                    v_int = v_int + (balance - code) * VOLTS_PER_LSB;

    initial comp = 1'b0;

    always @(negedge strobe)
        if (cal_en) comp <= #(COMP_DELAY_NS) (v_int + comp_offset > 0.0);

endmodule
