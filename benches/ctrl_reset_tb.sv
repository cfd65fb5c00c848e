// ---------------------------------------------------------------------------
// ctrl_reset_tb.sv   sar_ctrl outputs across power-good edges
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD     = 1000.0;
    localparam real FIRST_EDGE = 502.0;
    localparam real SKEW       = 1.0;
    localparam real GLITCH     = 20.0;
    localparam int  LATENCY    = 2;
    localparam int  CYCLES     = 320;
    localparam int  MESSAGES   = 40;

    // pins in the order {code[5:0], done, cal_en, phi_clk, int_rst, chop, strobe}
    localparam int          PINS        = 12;
    localparam int          GATE_PIN    = 3;
    localparam logic [11:0] RESET_VALUE = {6'd32, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1};

    // One controller for each release case, so that every case starts from
    // unknown flops. The first cases release from the first low at every
    // phase of clk. The others release, fall again at a phase of the search
    // and rise once more, after a glitch, a short low or a long hold. Each
    // case runs with cal_req low, held high through every reset, and moving
    // at the falls of clk.
    localparam int RELEASE_CASES = 7;
    localparam int SEARCH_CASES  = 48;
    localparam int PG_CASES      = RELEASE_CASES + SEARCH_CASES;
    localparam int REQUEST_MODES = 3;
    localparam int CASES         = REQUEST_MODES * PG_CASES;

    // cycles after the first release, and cycles held low (0 for a glitch)
    function automatic int delay_cycles(input int search);
        case (search % 12)
            0:       return 1;
            1:       return 14;
            2:       return 28;
            3:       return 29;
            4:       return 30;
            5:       return 31;
            6:       return 33;
            7:       return 35;
            8:       return 50;
            9:       return 89;
            10:      return 90;
            default: return 120;
        endcase
    endfunction

    function automatic int hold_cycles(input int search);
        case ((search / 12) % 4)
            0:       return 0;
            1:       return 1;
            2:       return 3;
            default: return 40;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Clock, comparator and power-good
    // -----------------------------------------------------------------------
    logic clk;
    event sample;

    initial begin
        clk = 1'bx;
        #(FIRST_EDGE - PERIOD / 2) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    always @(posedge clk or negedge clk) begin
        #(PERIOD / 4);
        -> sample;
    end

    // fixed-seed pattern, so that code is defined after each decision
    logic [15:0] pattern = 16'hace1;
    wire         comp    = pattern[0];
    wire         moving  = pattern[9] & pattern[4];

    always @(negedge clk)
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    logic [CASES-1:0] pg;

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Phases of clk: 0 before the rise, 1 at it, 2 after it, 3 before the
    // fall, 4 at it, 5 after it.
    function automatic real edge_time(input int cycle, input int phase);
        real base;
        base = FIRST_EDGE + cycle * PERIOD + (phase >= 3 ? PERIOD / 2 : 0.0);
        case (phase % 3)
            0:       return base - SKEW;
            1:       return base;
            default: return base + SKEW;
        endcase
    endfunction

    task automatic drive(input int index, input real at, input logic level);
        #(at - $realtime);
        pg[index] = level;
    endtask

    task automatic stimulus(input int index);
        int  pg_case, search, delay, hold, fall_cycle;
        real fall;

        pg_case = index % PG_CASES;

        // held low from time zero with no edge, so only clk can reset it
        if (pg_case == 0) begin
            pg[index] = 1'b0;
            drive(index, edge_time(4, 2), 1'b1);
            return;
        end

        drive(index, SKEW, 1'b0);
        if (pg_case < RELEASE_CASES) begin
            drive(index, edge_time(4, pg_case - 1), 1'b1);
            return;
        end

        search     = pg_case - RELEASE_CASES;
        delay      = delay_cycles(search);
        hold       = hold_cycles(search);
        fall_cycle = 2 + delay;
        fall       = edge_time(fall_cycle, search % 6);

        drive(index, edge_time(2, (search / 6) % 6), 1'b1);
        drive(index, fall, 1'b0);
        if (hold == 0) drive(index, fall + GLITCH, 1'b1);
        else           drive(index, edge_time(fall_cycle + hold, (search + 3) % 6), 1'b1);
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    int unknown = 0;
    int checked = 0;
    int printed = 0;

    function automatic string pin_name(input int pin);
        case (pin)
            0:       return "strobe";
            1:       return "chop";
            2:       return "int_rst";
            3:       return "phi_clk";
            4:       return "cal_en";
            5:       return "done";
            default: return $sformatf("code[%0d]", pin - 6);
        endcase
    endfunction

    function automatic string request_name(input int index);
        case (index / PG_CASES)
            0:       return "low";
            1:       return "high";
            default: return "moving";
        endcase
    endfunction

    function automatic void report(input int index, input int pin, input logic value, input string when);
        unknown++;
        if (printed < MESSAGES)
            $display("case %0d, cal_req %s: %s is %b %s at %0.1f ns", index % PG_CASES, request_name(index),
                     pin_name(pin), value, when, $realtime);
        printed++;
    endfunction

    function automatic void check_known(input int index, input logic [11:0] pins);
        for (int pin = 0; pin < PINS; pin++) begin
            checked++;
            if ($isunknown(pins[pin])) report(index, pin, pins[pin], "after release");
        end
    endfunction

    // A bit off its reset value with pg low counts in unknown_outputs as an
    // x or z does. The clock gate cannot cut a pulse that has begun, so
    // phi_clk is held to its reset value only after a fall of clk inside the low.
    function automatic void check_reset(input int index, input logic [11:0] pins, input bit gate_closed,
                                        input string when);
        for (int pin = 0; pin < PINS; pin++) begin
            if (pin == GATE_PIN && !gate_closed) continue;
            checked++;
            if (pins[pin] !== RESET_VALUE[pin]) report(index, pin, pins[pin], when);
        end
    endfunction

    // -----------------------------------------------------------------------
    // Controllers
    // -----------------------------------------------------------------------
    for (genvar index = 0; index < CASES; index++) begin : unit
        wire [5:0] code;
        wire       done, cal_en, phi_clk, int_rst, chop, strobe;
        wire [11:0] pins = {code, done, cal_en, phi_clk, int_rst, chop, strobe};
        wire        cal_req = index < PG_CASES ? 1'b0 : index < 2 * PG_CASES ? 1'b1 : moving;

        sar_ctrl dut (
            .clk     (clk),
            .pg      (pg[index]),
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

        initial stimulus(index);

        int edges = 0;
        bit in_reset = 0;
        bit gate_closed = 0;

        // A fall of pg at time zero may come before the controller waits for
        // it, so a low from time zero counts only from the first rise of clk.
        always @(negedge pg[index])
            if ($realtime > 0) begin
                in_reset    = 1;
                gate_closed = 0;
            end

        // checked before the release can move any output
        always @(posedge pg[index]) begin
            if (in_reset) check_reset(index, pins, gate_closed, "at the end of the low");
            in_reset    = 0;
            gate_closed = 0;
            edges       = 0;
        end

        always @(posedge clk)
            if (pg[index] === 1'b1) edges++;
            else if (pg[index] === 1'b0) in_reset = 1;

        always @(negedge clk)
            if (pg[index] === 1'b0 && in_reset) gate_closed = 1;

        always @(sample)
            if (pg[index] === 1'b1 && edges >= LATENCY) check_known(index, pins);
            else if (pg[index] === 1'b0 && in_reset) check_reset(index, pins, gate_closed, "with pg low");
    end

    // -----------------------------------------------------------------------
    // Result
    // -----------------------------------------------------------------------
    initial begin
        #(FIRST_EDGE + CYCLES * PERIOD);
        if (printed > MESSAGES) $display("%0d more messages left out", printed - MESSAGES);
        $display("unknown_outputs = %0d", unknown);
        $display("outputs_checked = %0d", checked);
        $display("end of bench");
        $finish;
    end

endmodule
