// ---------------------------------------------------------------------------
// ctrl_bench_tb.sv   sar_ctrl searches around the channel model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_bench_tb;

    localparam real PERIOD        = 1000.0;
    localparam real SAMPLE        = 750.0;
    localparam real DRIVE         = 300.0;
    localparam real DONE_LIMIT    = 100.0e3;
    localparam real NEAR_HALF     = 1.0 / 16.0;
    localparam int  TIMEOUT       = 280;
    localparam int  HOLD_CYCLES   = 20;
    localparam int  LOW_CYCLES    = 3;
    localparam int  WAIT_CYCLES   = 26;
    localparam int  DECISIONS     = 7;
    localparam int  INTEGRATE     = 4;
    localparam int  MESSAGES      = 60;

    // -----------------------------------------------------------------------
    // Controller and model
    // -----------------------------------------------------------------------
    logic clk     = 1'b0;
    logic pg      = 1'b0;
    logic cal_req = 1'b0;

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
        .cal_req (cal_req),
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
        .range30 (1'b0),
        .comp    (comp)
    );

    // -----------------------------------------------------------------------
    // Check counts
    // -----------------------------------------------------------------------
    int  failures  = 0;
    int  checks    = 0;
    int  printed   = 0;
    int  cases     = 0;
    int  requests  = 0;
    int  near_half = 0;
    real offset;
    real balance;

    function automatic void expect_that(input bit good, input string what);
        checks++;
        if (good) return;
        failures++;
        if (printed < MESSAGES)
            $display("fail: offset %0.1f mV, balance %0.4f, at %0.1f ns: %s",
                     offset * 1.0e3, balance, $realtime, what);
        printed++;
    endfunction

    // -----------------------------------------------------------------------
    // Expected code
    // -----------------------------------------------------------------------
    // The fractional code at which the difference integrated over one window,
    // plus the comparator's offset, crosses zero
    function automatic real offset_balance(input real offset_value);
        real low, high, middle;
        low  = -32.0;
        high = 95.0;
        for (int step = 0; step < 60; step++) begin
            middle = (low + high) / 2.0;
            if (INTEGRATE * model.imbalance(middle, PERIOD * 1.0e-9) / model.c_integrator + offset_value > 0.0)
                low = middle;
            else
                high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : value > 63 ? 63 : value;
    endfunction

    // The nearest code, or either neighbour within NEAR_HALF of a half
    function automatic bit code_allowed(input logic [5:0] value, input real target);
        int below;
        below = int'($floor(target));
        if ($isunknown(value)) return 0;
        if (value == clamp_code(int'($floor(target + 0.5)))) return 1;
        return (target - below - 0.5 < NEAR_HALF && below + 0.5 - target < NEAR_HALF)
               && (value == clamp_code(below) || value == clamp_code(below + 1));
    endfunction

    function automatic logic [5:0] step_up(input logic [5:0] value);
        return value == 6'd63 ? value : value + 6'd1;
    endfunction

    // -----------------------------------------------------------------------
    // Monitor state
    // -----------------------------------------------------------------------
    typedef enum {STARTING, SEARCHING, HELD} stage_t;

    bit         active = 0;
    stage_t     stage;
    bit         restart;
    real        start_time, done_time, last_rise;
    real        target;
    int         window, decisions, strobe_falls, held_cycles, wait_cycles, searches;
    int         code_moves, phi_rises, phi_after_done;
    logic [5:0] decided, last_code, first_code, final_code;
    logic       last_int_rst, decision_comp;
    bit         last_was_decision;
    int         last_phi_rises;

    always @(posedge clk) last_rise = $realtime;

    always @(code)           if (active) code_moves++;
    always @(posedge phi_clk) phi_rises++;
    always @(phi_clk)        if (active && done === 1'b1) phi_after_done++;
    always @(negedge strobe) if (active) strobe_falls++;
    always @(posedge done)   if (active) done_time = $realtime;

    // A request counts at an edge only while done is high before it.
    always @(posedge clk)
        if (active && done === 1'b1 && cal_req === 1'b1) restart = 1;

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

    task automatic clear_search();
        stage             = STARTING;
        window            = 0;
        decisions         = 0;
        strobe_falls      = 0;
        held_cycles       = 0;
        wait_cycles       = 0;
        phi_after_done    = 0;
        decided           = 6'd0;
        last_was_decision = 0;
    endtask

    task automatic check_cycle();
        if (restart) begin
            restart = 0;
            expect_that(stage == HELD, "a request taken while done is low");
            requests++;
            clear_search();
            start_time = last_rise;
            expect_that(code === 6'd32 && code_moves <= 1, $sformatf("code %b after a request", code));
            code_moves = 0;
        end

        case (stage)
            STARTING:  check_wait();
            SEARCHING: check_search();
            default:   check_held();
        endcase

        last_code    = code;
        last_int_rst = int_rst;
    endtask

    // Code 32 with the front end powered and unclocked for exactly the wait,
    // then one reset cycle with a single phi_clk pulse
    task automatic check_wait();
        expect_that(done === 1'b0, $sformatf("done %b before the search", done));
        expect_that(code === 6'd32 && code_moves == 0, $sformatf("code %b in the wait", code));
        expect_that(int_rst === 1'b1 && chop === 1'b0 && strobe === 1'b1,
                    $sformatf("int_rst %b, chop %b, strobe %b in the wait", int_rst, chop, strobe));
        code_moves = 0;
        if (phi_rises == 0) begin
            if (cal_en === 1'b1) wait_cycles++;
            else expect_that(wait_cycles == 0 && cal_en === 1'b0, $sformatf("cal_en %b in the wait", cal_en));
        end else begin
            expect_that(phi_rises == 1, $sformatf("%0d phi_clk pulses in the reset cycle", phi_rises));
            expect_that(cal_en === 1'b1, "cal_en low in the reset cycle");
            expect_that(wait_cycles == WAIT_CYCLES, $sformatf("wait of %0d cycles", wait_cycles));
            stage = SEARCHING;
        end
    endtask

    task automatic check_search();
        int         bit_index, next_window;
        bit         rounding;
        logic [5:0] expected;

        bit_index   = 5 - decisions;
        rounding    = decisions == DECISIONS - 1;
        next_window = int_rst === 1'b0 ? window + 1 : 0;

        // Code moves at the edge that ends a decision, and in the rounding
        // window also at the edge that raises chop.
        if (last_was_decision) begin
            if (decisions == DECISIONS - 1) begin
                expected   = decision_comp ? step_up(decided) : decided;
                final_code = expected;
            end else begin
                decided            = last_code;
                decided[bit_index] = decision_comp;
                expected           = decided;
                if (bit_index > 0) expected[bit_index - 1] = 1'b1;
            end
            expect_that(code === expected, $sformatf("code %b after decision %0d on comp %b, expected %b",
                                                     code, decisions, decision_comp, expected));
            expect_that(code_moves <= 1, "code moves more than once at a decision");
        end else if (rounding && next_window == INTEGRATE / 2 + 1) begin
            expect_that(code === step_up(decided) && code_moves == (decided != 6'd63),
                        $sformatf("code %b at the chop edge of the rounding window from %b", code, decided));
        end else begin
            expect_that(code === last_code && code_moves == 0,
                        $sformatf("code moves from %b to %b outside a decision", last_code, code));
        end
        code_moves        = 0;
        last_was_decision = 0;

        if (int_rst === 1'b0) begin
            window = next_window;
            if (window == 1)
                expect_that(last_int_rst === 1'b1 && last_phi_rises == 1,
                            "no clocked integrator reset before the integration");
            expect_that(window <= INTEGRATE + 1, $sformatf("int_rst low for %0d cycles", window));
            expect_that(cal_en === 1'b1, "cal_en low in a decision");
            expect_that(phi_rises == 1, "phi_clk does not run in a decision");
            expect_that(decisions < DECISIONS, "an eighth decision");
            if (rounding)
                expect_that(code === (window <= INTEGRATE / 2 ? decided : step_up(decided)),
                            $sformatf("code %b in cycle %0d of the rounding window from %b", code, window, decided));
            else if (bit_index >= 0)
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

        if (done === 1'b1) begin
            stage = HELD;
            searches++;
            expect_that(done_time - start_time <= DONE_LIMIT,
                        $sformatf("done %0.1f us after the start", (done_time - start_time) / 1.0e3));
            expect_that(decisions == DECISIONS, $sformatf("%0d decisions before done", decisions));
            expect_that(strobe_falls == DECISIONS, $sformatf("%0d strobes before done", strobe_falls));
            expect_that(code_allowed(code, target),
                        $sformatf("final code %0d, balance with the offset %0.4f", code, target));
            if (searches == 1) first_code = code;
            else expect_that(code === first_code, $sformatf("code %0d after a request, %0d before", code, first_code));
        end else begin
            expect_that(done === 1'b0, "done unknown");
        end
    endtask

    task automatic check_held();
        held_cycles++;
        expect_that(done === 1'b1, "done falls while pg is high");
        expect_that(cal_en === 1'b0, "cal_en high after done");
        expect_that(phi_after_done == 0, "phi_clk moves after done");
        expect_that(code === final_code && code_moves == 0, $sformatf("code %b moves after done", code));
        code_moves = 0;
    endtask

    // -----------------------------------------------------------------------
    // Requests
    // -----------------------------------------------------------------------
    // kind 1: after done, DELAY cycles after it and LENGTH cycles long
    // kind 2: for one cycle in the start-up wait
    // kind 3: for one cycle in the fourth decision's integration
    // kind 4: from the last decision until just after done rises
    task automatic drive_requests(input int kind, input int delay, input int length);
        case (kind)
            1: begin
                @(posedge done);
                repeat (delay) @(posedge clk);
                #(DRIVE) cal_req = 1'b1;
                repeat (length) @(posedge clk);
                #(DRIVE) cal_req = 1'b0;
            end
            2: begin
                repeat (12) @(posedge clk);
                #(DRIVE) cal_req = 1'b1;
                @(posedge clk);
                #(DRIVE) cal_req = 1'b0;
            end
            3: begin
                wait (decisions == 3 && window == 2);
                #(DRIVE) cal_req = 1'b1;
                @(posedge clk);
                #(DRIVE) cal_req = 1'b0;
            end
            4: begin
                wait (strobe_falls == DECISIONS);
                #(DRIVE) cal_req = 1'b1;
                @(posedge done);
                #(DRIVE) cal_req = 1'b0;
            end
            default: ;
        endcase
    endtask

    // -----------------------------------------------------------------------
    // Searches
    // -----------------------------------------------------------------------
    // pg rises at four points of the clock cycle in turn, two in each half.
    task automatic search(input real offset_value, input real placed, input int kind,
                          input int delay, input int length);
        real release_delay;
        int  expected_searches;

        offset = offset_value;
        model.comp_offset = offset_value;
        model.place_balance(placed);
        balance = model.balance_code();
        target  = offset_balance(offset_value);
        if (target - $floor(target) - 0.5 < NEAR_HALF && $floor(target) + 0.5 - target < NEAR_HALF) near_half++;
        expected_searches = kind == 1 ? 2 : 1;

        clear_search();
        searches     = 0;
        restart      = 0;
        code_moves   = 0;
        last_code    = code;
        last_int_rst = int_rst;
        expect_that(code === 6'd32, $sformatf("code %b in reset", code));

        release_delay = 100.0 + 250.0 * (cases % 4);
        @(negedge clk);
        #(release_delay);
        pg         = 1'b1;
        start_time = $realtime;
        active     = 1;

        fork
            drive_requests(kind, delay, length);
        join_none

        for (int cycle = 0; cycle < TIMEOUT && !(searches == expected_searches && held_cycles >= HOLD_CYCLES);
             cycle++)
            @(posedge clk);
        #(SAMPLE + 1.0);
        expect_that(searches == expected_searches,
                    $sformatf("%0d searches end, %0d expected", searches, expected_searches));

        disable fork;
        active  = 0;
        cal_req = 1'b0;
        pg      = 1'b0;
        repeat (LOW_CYCLES) @(posedge clk);
        cases++;
    endtask

    // Every sixteenth search carries a request after done, at a few delays
    // and lengths, and some others a request while done is low.
    task automatic search_with_requests(input real offset_value, input real placed);
        int kind, delay, length, slot;
        slot   = cases % 16;
        kind   = slot == 5 ? 1 : slot == 9 ? 2 + (cases / 16) % 3 : 0;
        delay  = (cases / 16) % 5 == 0 ? 0 : (cases / 16) % 5 == 1 ? 1 : (cases / 16) % 5 == 2 ? 4
               : (cases / 16) % 5 == 3 ? 11 : 19;
        length = 1 + (cases / 16) % 3;
        search(offset_value, placed, kind, delay, length);
    endtask

    // Balances in eighth-code steps across the range, and in steps of a
    // 32nd of a code through the boundaries of the three upper bits, where
    // an early wrong decision can't be undone later.
    initial begin
        real offsets [3];
        offsets = '{-3.0e-3, 0.0, 3.0e-3};

        repeat (LOW_CYCLES) @(posedge clk);
        foreach (offsets[which]) begin
            for (int step = -4; step <= 63 * 8 + 4; step++)
                search_with_requests(offsets[which], step / 8.0);
            for (int boundary = 8; boundary <= 56; boundary += 8)
                for (int step = -16; step <= 16; step++)
                    search_with_requests(offsets[which], boundary + step / 32.0);
        end

        if (printed > MESSAGES) $display("%0d more failures left out", printed - MESSAGES);
        $display("cases = %0d", cases);
        $display("requests = %0d", requests);
        $display("cases_near_half = %0d", near_half);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("end of bench");
        $finish;
    end

endmodule
