// ---------------------------------------------------------------------------
// tb_model_records.sv   long records of the calibrated channel, on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_records;

    localparam real CLOCK_NS    = 1000.0;
    localparam real TIMEOUT_NS  = 200000.0;
    localparam real IPTAT_27C   = 40.0e-9;
    localparam real ROOM_C      = 27.0;

    real vdd, temp_c, iptat, spread;
    real inp = 0.0, inm = 0.0;
    real outp, outm, vcm;
    logic clk = 1'b0, pg = 1'b0;
    logic comp, done, cal_en, phi_clk, int_rst, chop, strobe;
    logic [5:0] code;

    aaf_core_model channel (
        .vdd(vdd), .temp_c(temp_c), .iptat(iptat), .inp(inp), .inm(inm),
        .outp(outp), .outm(outm), .vcm(vcm), .code(code), .cal_en(cal_en),
        .phi_clk(phi_clk), .int_rst(int_rst), .chop(chop), .strobe(strobe), .range30(1'b0),
        .comp(comp)
    );

    sar_ctrl controller (
        .clk(clk), .pg(pg), .comp(comp), .cal_req(1'b0), .code(code), .done(done), .cal_en(cal_en),
        .phi_clk(phi_clk), .int_rst(int_rst), .chop(chop), .strobe(strobe)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    function automatic real ptat(input real scale, input real celsius);
        return scale * IPTAT_27C * (celsius + 273.15) / 300.15;
    endfunction

    // one power-up calibration at the present supply, temperature and reference
    task automatic calibrate();
        pg = 1'b0;
        #(3 * CLOCK_NS);
        pg = 1'b1;
        fork
            wait (done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        if (done !== 1'b1) $fatal(1, "tb_model_records: done never rose");
        #(2 * CLOCK_NS);
    endtask

    initial begin
        wait (channel.loaded);

        // cutoff against temperature and supply after a calibration at 27 C
        for (int step = 0; step < 3; step++) begin
            vdd    = 1.62 + 0.18 * step;
            temp_c = ROOM_C;
            iptat  = ptat(1.0, temp_c);
            calibrate();
            for (int point = -1; point <= 25; point++) begin
                int celsius;
                celsius = point < 0 ? 27 : -40 + 5 * point;
                temp_c  = celsius;
                iptat  = ptat(1.0, temp_c);
                #1;
                $display("drift %0.2f %0d %0d %0.4f %0.4f", vdd, celsius, code,
                         channel.cutoff_hz() / 1000.0, channel.gain_db());
            end
        end

        // code reached against the reference's spread, at 27 C and 1.8 V
        vdd    = 1.80;
        temp_c = ROOM_C;
        for (int step = 0; step <= 12; step++) begin
            spread = 0.70 + 0.05 * step;
            iptat  = ptat(spread, temp_c);
            calibrate();
            $display("spread %0.2f %0d %0.4f %0.4f", spread, code,
                     channel.cutoff_hz() / 1000.0, channel.balance_code());
        end
        $display("records = 1");
        $finish;
    end

endmodule
