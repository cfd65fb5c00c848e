// ---------------------------------------------------------------------------
// sar_ctrl.sv   gm calibration controller
// ---------------------------------------------------------------------------
module sar_ctrl (
    input  logic       clk,
    input  logic       pg,
    input  logic       comp,
    // A request seen while done is high drops done and runs the power-up
    // wait and search again. cal_en switches the filter off meanwhile, so its
    // output must be ignored until it has settled after done returns.
    input  logic       cal_req,
    output logic [5:0] code,
    output logic       done,
    output logic       cal_en,
    output logic       phi_clk,
    output logic       int_rst,
    output logic       chop,
    output logic       strobe
);

    localparam int WAIT_CYCLES      = 26;
    localparam int INTEGRATE_CYCLES = 4;
    localparam int HALF_CYCLES      = INTEGRATE_CYCLES / 2;

    typedef enum logic [2:0] {
        WAIT,
        SETTLE,
        RESET,
        INTEGRATE,
        DECIDE,
        HOLD
    } phase_t;

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    logic sync_first, sync_second;

    always_ff @(posedge clk or negedge pg) begin
        if (!pg) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // -----------------------------------------------------------------------
    // Search state
    // -----------------------------------------------------------------------
    phase_t     phase, phase_next;
    logic [4:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] code_next;
    logic       rounding, rounding_next;
    logic       raised, raised_next;

    function automatic logic [4:0] settle_cycles(input logic [2:0] index);
        case (index)
            3'd5:    settle_cycles = 5'd0;
            3'd4:    settle_cycles = 5'd5;
            3'd3:    settle_cycles = 5'd4;
            3'd2:    settle_cycles = 5'd3;
            3'd1:    settle_cycles = 5'd3;
            default: settle_cycles = 5'd2;
        endcase
    endfunction

    always_comb begin
        phase_next     = phase;
        count_next     = count + 5'd1;
        bit_index_next = bit_index;
        code_next      = code;
        rounding_next  = rounding;
        raised_next    = raised;

        case (phase)
            WAIT:
                if (count == 5'(WAIT_CYCLES - 1)) begin
                    phase_next = SETTLE;
                    if (settle_cycles(bit_index) == 5'd0) phase_next = RESET;
                    count_next = 5'd0;
                end

            SETTLE:
                if (count == settle_cycles(bit_index) - 5'd1) begin
                    phase_next = RESET;
                    count_next = 5'd0;
                end

            RESET: begin
                phase_next = INTEGRATE;
                count_next = 5'd0;
            end

            // The rounding window judges c + 1/2 as c for the first chopped
            // half and c + 1 for the second, so the code steps up on the
            // edge that raises chop. At 63 it stays put in both halves.
            INTEGRATE: begin
                if (rounding && count == 5'(HALF_CYCLES - 1) && code != 6'd63) begin
                    code_next   = code + 6'd1;
                    raised_next = 1'b1;
                end
                if (count == 5'(INTEGRATE_CYCLES - 1)) begin
                    phase_next = DECIDE;
                    count_next = 5'd0;
                end
            end

            DECIDE: begin
                count_next = 5'd0;
                if (rounding) begin
                    if (raised && !comp) code_next = code - 6'd1;
                    phase_next = HOLD;
                end else begin
                    code_next[bit_index] = comp;
                    if (bit_index == 3'd0) begin
                        rounding_next = 1'b1;
                        phase_next    = SETTLE;
                    end else begin
                        bit_index_next            = bit_index - 3'd1;
                        code_next[bit_index_next] = 1'b1;
                        phase_next                = SETTLE;
                        if (settle_cycles(bit_index_next) == 5'd0) phase_next = RESET;
                    end
                end
            end

            HOLD: begin
                count_next = count;
                if (cal_req) begin
                    phase_next     = WAIT;
                    count_next     = 5'd0;
                    bit_index_next = 3'd5;
                    code_next      = 6'b100000;
                    rounding_next  = 1'b0;
                    raised_next    = 1'b0;
                end
            end

            default: begin
                phase_next = HOLD;
                count_next = count;
            end
        endcase
    end

    // Outputs are registered from the next state, so every pin changes on
    // one clock edge without decode glitches.
    always_ff @(posedge clk or negedge sync_second) begin
        if (!sync_second) begin
            phase     <= WAIT;
            count     <= 5'd0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            rounding  <= 1'b0;
            raised    <= 1'b0;
            done      <= 1'b0;
            int_rst   <= 1'b1;
            chop      <= 1'b0;
            strobe    <= 1'b1;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            code      <= code_next;
            rounding  <= rounding_next;
            raised    <= raised_next;
            done      <= (phase_next == HOLD);
            int_rst   <= (phase_next != INTEGRATE) && (phase_next != DECIDE);
            chop      <= ((phase_next == INTEGRATE) && (count_next >= 5'd2)) || (phase_next == DECIDE);
            strobe    <= (phase_next != DECIDE);
        end
    end

    // -----------------------------------------------------------------------
    // Front-end enable and clock gate
    // -----------------------------------------------------------------------
    // cal_en is a copy of the second synchroniser stage, so the start-up
    // wait counts from the release and not one cycle later.
    logic enable_next, clock_next, clock_latched;

    assign enable_next = sync_first && (phase_next != HOLD);
    assign clock_next  = enable_next && (phase_next != WAIT);

    always_ff @(posedge clk or negedge pg) begin
        if (!pg) cal_en <= 1'b0;
        else     cal_en <= enable_next;
    end

    // The front end is powered through the start-up wait, so the bias
    // settles under its load, but it is clocked only from the first reset
    // until done. The gate latch is transparent while clk is low, so
    // phi_clk never carries a short pulse.
    always_latch begin
        if (!clk) clock_latched = clock_next;
    end

    assign phi_clk = clk & clock_latched;

endmodule
