// ---------------------------------------------------------------------------
// ctrl_bench_tb.sv   sar_ctrl searches around the channel model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_bench_tb;

    localparam real PERIOD        = 1000.0;
    localparam real SAMPLE        = 750.0;
    localparam real DONE_LIMIT    = 100.0e3;
    localparam int  TIMEOUT       = 120;
    localparam int  HOLD_CYCLES   = 20;
    localparam int  LOW_CYCLES    = 3;
    localparam int  DECISIONS     = 6;
    localparam int  INTEGRATE     = 4;
    localparam int  MESSAGES      = 60;

    // -----------------------------------------------------------------------
    // Controller and model
    // -----------------------------------------------------------------------
    logic clk = 1'b0;
    logic pg  = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    real vdd    = 1.8;
    real temp_c = 27.0;
    real iptat  = 40.0e-9;
    real inp    = 0.9;
    real inm    = 0.9;
    real outp, outm, vcm;

    wire [5:0] code;
    wire       done, cal_en, phi_clk, int_rst, chop, strobe, comp;

    sar_ctrl dut (
        .clk     (clk),
        .pg      (pg),
        .comp    (comp),
        .code    (code),
        .done    (done),
        .cal_en  (cal_en),
        .phi_clk (phi_clk),
        .int_rst (int_rst),
        .chop    (chop),
        .strobe  (strobe)
    );

    aaf_core_model model (
        .vdd     (vdd),
        .temp_c  (temp_c),
        .iptat   (iptat),
        .inp     (inp),
        .inm     (inm),
        .outp    (outp),
        .outm    (outm),
        .vcm     (vcm),
        .code    (code),
        .cal_en  (cal_en),
        .phi_clk (phi_clk),
        .int_rst (int_rst),
        .chop    (chop),
        .strobe  (strobe),
        .comp    (comp)
    );

    // -----------------------------------------------------------------------
    // Check counts
    // -----------------------------------------------------------------------
    int  failures = 0;
    int  checks   = 0;
    int  printed  = 0;
    int  cases    = 0;
    int  missed   = 0;
    real offset;
    real balance;

    function automatic void expect_that(input bit good, input string what);
        checks++;
        if (good) return;
        failures++;
        if (printed < MESSAGES)
            $display("fail: offset %0.1f mV, balance %0.3f, at %0.1f ns: %s",
                     offset * 1.0e3, balance, $realtime, what);
        printed++;
    endfunction

    // the code that a perfect comparator gives: the largest code below the balance
    function automatic logic [5:0] ideal_code(input real balance_value);
        logic [5:0] result;
        result = 6'd0;
        for (int index = 5; index >= 0; index--)
            if ((result | (6'd1 << index)) < balance_value) result[index] = 1'b1;
        return result;
    endfunction

    // -----------------------------------------------------------------------
    // Monitor state
    // -----------------------------------------------------------------------
    bit         active = 0;
    bit         done_seen;
    real        pg_time, done_time, last_rise;
    int         window, decisions, strobe_falls, held_cycles;
    int         code_moves, phi_rises, phi_after_done;
    logic [5:0] decided, last_code, ideal;
    logic       last_int_rst, decision_comp;
    bit         last_was_decision;
    int         last_phi_rises;

    always @(posedge clk) last_rise = $realtime;

    always @(code)           if (active) code_moves++;
    always @(posedge phi_clk) phi_rises++;
    always @(phi_clk)        if (active && done === 1'b1) phi_after_done++;
    always @(negedge strobe) if (active) strobe_falls++;
    always @(posedge done)   if (active) done_time = $realtime;

    // Registered outputs move only on a rise of clk.
    always @(int_rst or chop or strobe or done or cal_en or code)
        if (active) expect_that($realtime == last_rise, "an output moves away from the rise of clk");

    // -----------------------------------------------------------------------
    // Cycle checks, late in each cycle
    // -----------------------------------------------------------------------
    always @(posedge clk) begin
        #(SAMPLE);
        if (active) check_cycle();
        last_phi_rises = phi_rises;
        phi_rises      = 0;
    end

    task automatic check_cycle();
        int         bit_index;
        logic [5:0] expected;

        bit_index = 5 - decisions;

        // code moves only at the edge that ends a decision
        if (last_was_decision) begin
            decided             = last_code;
            decided[bit_index]  = decision_comp;
            expected            = decided;
            if (bit_index > 0) expected[bit_index - 1] = 1'b1;
            expect_that(code === expected, $sformatf("code %b after deciding bit %0d on comp %b, expected %b",
                                                     code, bit_index, decision_comp, expected));
            expect_that(code_moves <= 1, "code moves more than once at a decision");
        end else begin
            expect_that(code === last_code && code_moves == 0,
                        $sformatf("code moves from %b to %b outside a decision", last_code, code));
        end
        code_moves        = 0;
        last_was_decision = 0;

        if (!done_seen && int_rst === 1'b0) begin
            window++;
            if (window == 1)
                expect_that(last_int_rst === 1'b1 && last_phi_rises == 1,
                            "no clocked integrator reset before the integration");
            expect_that(window <= INTEGRATE + 1, $sformatf("int_rst low for %0d cycles", window));
            expect_that(cal_en === 1'b1, "cal_en low in a decision");
            expect_that(phi_rises == 1, "phi_clk does not run in a decision");
            expect_that(bit_index >= 0, "a seventh decision");
            if (bit_index >= 0)
                expect_that(code === (decided | (6'd1 << bit_index)) && (decided & ((6'd2 << bit_index) - 1)) == 0,
                            $sformatf("code %b while bit %0d is tried", code, bit_index));
            if (window <= INTEGRATE) begin
                expect_that(strobe === 1'b1, $sformatf("strobe low in integration cycle %0d", window));
                expect_that(chop === (window > INTEGRATE / 2),
                            $sformatf("chop %b in integration cycle %0d", chop, window));
            end else begin
                expect_that(strobe === 1'b0, "strobe high in the decision cycle");
                expect_that(chop === 1'b1, "chop low in the decision cycle");
                decision_comp     = comp;
                last_was_decision = 1;
            end
        end else begin
            if (window > 0) begin
                expect_that(window == INTEGRATE + 1, $sformatf("integration of %0d cycles", window - 1));
                decisions++;
            end
            window = 0;
            expect_that(strobe === 1'b1, "strobe low outside a decision");
            expect_that(chop === 1'b0, "chop high outside an integration");
            expect_that(int_rst === 1'b1, $sformatf("int_rst %b outside an integration", int_rst));
        end

        if (done === 1'b1 && !done_seen) begin
            done_seen = 1;
            expect_that(done_time - pg_time <= DONE_LIMIT,
                        $sformatf("done %0.1f us after pg", (done_time - pg_time) / 1.0e3));
            expect_that(decisions == DECISIONS, $sformatf("%0d decisions before done", decisions));
            expect_that(strobe_falls == DECISIONS, $sformatf("%0d strobes before done", strobe_falls));
            expect_that(!$isunknown(code) && (code <= ideal ? ideal - code : code - ideal) <= 1,
                        $sformatf("final code %0d, ideal %0d", code, ideal));
            if (code !== ideal) missed++;
        end else if (done_seen) begin
            held_cycles++;
            expect_that(done === 1'b1, "done falls while pg is high");
            expect_that(cal_en === 1'b0, "cal_en high after done");
            expect_that(phi_after_done == 0, "phi_clk moves after done");
        end else begin
            expect_that(done === 1'b0, "done unknown");
        end

        last_code    = code;
        last_int_rst = int_rst;
    endtask

    // -----------------------------------------------------------------------
    // Searches
    // -----------------------------------------------------------------------
    // pg rises at four points of the clock cycle in turn, two in each half.
    task automatic search(input real offset_value, input real target);
        real release_delay;

        offset = offset_value;
        model.comp_offset = offset_value;
        model.place_balance(target);
        balance = model.balance_code();
        ideal   = ideal_code(balance);

        done_seen      = 0;
        window         = 0;
        decisions      = 0;
        strobe_falls   = 0;
        held_cycles    = 0;
        code_moves     = 0;
        phi_after_done = 0;
        decided        = 6'd0;
        last_code      = code;
        last_int_rst   = int_rst;
        last_was_decision = 0;
        expect_that(code === 6'd32, $sformatf("code %b in reset", code));

        release_delay = 100.0 + 250.0 * (cases % 4);
        @(negedge clk);
        #(release_delay);
        pg      = 1'b1;
        pg_time = $realtime;
        active  = 1;

        for (int cycle = 0; cycle < TIMEOUT && !(done_seen && held_cycles >= HOLD_CYCLES); cycle++)
            @(posedge clk);
        #(SAMPLE + 1.0);
        expect_that(done_seen, "done never rises");

        active = 0;
        pg     = 1'b0;
        repeat (LOW_CYCLES) @(posedge clk);
        cases++;
    endtask

    // Targets either side of every code boundary, and finely through the
    // boundaries of the upper bits, where an early wrong decision can't be
    // undone later.
    initial begin
        real offsets [3];
        offsets = '{-3.0e-3, 0.0, 3.0e-3};

        repeat (LOW_CYCLES) @(posedge clk);
        foreach (offsets[which]) begin
            for (int boundary = 1; boundary <= 63; boundary++) begin
                search(offsets[which], boundary - 0.55);
                search(offsets[which], boundary - 0.45);
                search(offsets[which], boundary - 0.25);
                search(offsets[which], boundary + 0.25);
            end
            for (int middle = 16; middle <= 48; middle += 16)
                for (int step = -8; step <= 8; step++)
                    search(offsets[which], middle + step / 8.0);
        end

        if (printed > MESSAGES) $display("%0d more failures left out", printed - MESSAGES);
        $display("cases = %0d", cases);
        $display("cases_off_ideal = %0d", missed);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("end of bench");
        $finish;
    end

endmodule
