`timescale 1ns/1ps

module offset_trim #(
    parameter int SEARCH_BITS = 10,
    parameter logic [SEARCH_BITS-1:0] RESET_CODE = 10'b10_0010_0100,
    parameter logic RESET_HALF = 1'b1,
    parameter int SETTLE_CYCLES = 16,
    parameter int RESET_CYCLES = 8,
    parameter int CHOP_HALF_CYCLES = 8,
    parameter int INTEGRATE_PERIODS = 4,
    parameter int LONG_BITS = 2,
    parameter int LONG_PERIODS = 8,
    parameter int LATCH_CYCLES = 2,
    parameter int READY_DELAY = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic trim,
    input  logic decision,
    input  logic sequencer_ready,
    input  logic power_on,
    output logic [SEARCH_BITS-1:0] trim_code,
    output logic trim_half,
    output logic chop,
    output logic integrate,
    output logic latch,
    output logic trim_on,
    output logic trim_done,
    output logic busy
);

    if (SEARCH_BITS < 1 || SETTLE_CYCLES < 1 || RESET_CYCLES < 1 || CHOP_HALF_CYCLES < 1
            || INTEGRATE_PERIODS < 1 || LONG_PERIODS < 1 || LATCH_CYCLES < 1 || READY_DELAY < 1) begin : parameter_check
        $error("every count of offset_trim must be 1 or more");
    end
    if (LONG_BITS < 0 || LONG_BITS > SEARCH_BITS) begin : long_bits_check
        $error("LONG_BITS must lie between 0 and SEARCH_BITS");
    end

    localparam logic [SEARCH_BITS-1:0] FIRST_TRIAL = SEARCH_BITS'(1) << (SEARCH_BITS - 1);
    localparam logic [SEARCH_BITS-1:0] LONG_MASK = SEARCH_BITS'((64'(1) << LONG_BITS) - 1);
    localparam int SHORT_HALVES = 2 * INTEGRATE_PERIODS;
    localparam int LONG_HALVES = 2 * LONG_PERIODS;

    function automatic int largest(input int a, input int b);
        largest = (a > b) ? a : b;
    endfunction

    localparam int LONGEST_PHASE = largest(largest(SETTLE_CYCLES, RESET_CYCLES),
                                           largest(largest(CHOP_HALF_CYCLES, LATCH_CYCLES), READY_DELAY));
    localparam int COUNT_WIDTH = $clog2(LONGEST_PHASE + 1);
    localparam int HALVES_WIDTH = $clog2(largest(SHORT_HALVES, LONG_HALVES) + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        RESET,
        INTEGRATE,
        LATCH,
        DECIDE,
        HOLD
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [HALVES_WIDTH-1:0] halves;
    logic [SEARCH_BITS-1:0] trial;
    logic [SEARCH_BITS-1:0] kept_code;
    logic kept_half;
    logic pending;
    logic trim_meta;
    logic trim_sync;
    logic trim_last;

    logic request;
    logic wanted;
    logic powered;
    logic [HALVES_WIDTH-1:0] window_halves;
    logic [SEARCH_BITS-1:0] searched;

    // trim synchroniser and rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_meta <= 1'b0;
            trim_sync <= 1'b0;
            trim_last <= 1'b0;
        end else begin
            trim_meta <= trim;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
        end
    end

    assign request = trim_sync && !trim_last;
    assign wanted = request || pending;
    assign powered = power_on && sequencer_ready;

    assign window_halves = ((trial & LONG_MASK) != '0) ? HALVES_WIDTH'(LONG_HALVES) : HALVES_WIDTH'(SHORT_HALVES);

    // bit under trial kept on decision = 1
    assign searched = decision ? trim_code : (trim_code & ~trial);

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            halves <= '0;
            trial <= '0;
            trim_code <= RESET_CODE;
            trim_half <= RESET_HALF;
            kept_code <= RESET_CODE;
            kept_half <= RESET_HALF;
            pending <= 1'b0;
            chop <= 1'b0;
            integrate <= 1'b0;
            latch <= 1'b0;
            trim_on <= 1'b0;
            trim_done <= 1'b0;
            busy <= 1'b0;
        end else if (state != IDLE && !powered) begin
            // abort: the last completed code comes back, and a request waits for the next wake
            state <= IDLE;
            count <= '0;
            halves <= '0;
            trial <= '0;
            trim_code <= kept_code;
            trim_half <= kept_half;
            pending <= wanted;
            chop <= 1'b0;
            integrate <= 1'b0;
            latch <= 1'b0;
            trim_on <= 1'b0;
            busy <= wanted;
        end else begin
            case (state)
                IDLE: begin
                    if (wanted && powered) begin
                        state <= SETTLE;
                        count <= '0;
                        trial <= FIRST_TRIAL;
                        trim_code <= FIRST_TRIAL;
                        trim_half <= 1'b0;
                        pending <= 1'b0;
                        trim_on <= 1'b1;
                        busy <= 1'b1;
                    end else begin
                        pending <= wanted;
                        busy <= wanted;
                    end
                end

                SETTLE: begin
                    if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state <= RESET;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RESET: begin
                    if (count == COUNT_WIDTH'(RESET_CYCLES - 1)) begin
                        state <= INTEGRATE;
                        count <= '0;
                        halves <= '0;
                        integrate <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                INTEGRATE: begin
                    if (count == COUNT_WIDTH'(CHOP_HALF_CYCLES - 1)) begin
                        count <= '0;
                        chop <= ~chop;
                        halves <= halves + 1'b1;
                        if (halves == window_halves - 1'b1) begin
                            state <= LATCH;
                            latch <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // integrate stays high under the latch pulse, because the integrator resets as soon as it falls
                LATCH: begin
                    if (count == COUNT_WIDTH'(LATCH_CYCLES - 1)) begin
                        state <= DECIDE;
                        count <= '0;
                        latch <= 1'b0;
                        integrate <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // decision is sampled one clock after latch falls, and the half element joins the final code
                DECIDE: begin
                    count <= '0;
                    if (trial[0]) begin
                        state <= HOLD;
                        trial <= '0;
                        trim_code <= searched;
                        trim_half <= 1'b1;
                        kept_code <= searched;
                        kept_half <= 1'b1;
                        trim_on <= 1'b0;
                        trim_done <= 1'b1;
                    end else begin
                        state <= SETTLE;
                        trial <= trial >> 1;
                        trim_code <= searched | (trial >> 1);
                    end
                end

                // a request in the ready delay starts a search once the delay ends
                HOLD: begin
                    if (request)
                        pending <= 1'b1;
                    if (count == COUNT_WIDTH'(READY_DELAY - 1)) begin
                        state <= IDLE;
                        count <= '0;
                        busy <= pending || request;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    state <= IDLE;
                    trim_code <= kept_code;
                    trim_half <= kept_half;
                    chop <= 1'b0;
                    integrate <= 1'b0;
                    latch <= 1'b0;
                    trim_on <= 1'b0;
                    busy <= 1'b0;
                end
            endcase
        end
    end

endmodule
