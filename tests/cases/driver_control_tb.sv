`timescale 1ns/1ps

module driver_control_tb;

    parameter real OFFSET_MV = 5.3;
    parameter real THRESHOLD_UV = 12.0;

    // relative error of every weight, with the sign alternating from t0 up
    parameter real SPREAD = 0.0;

    // every request case when set, else one search from ready
    parameter bit FULL = 1'b1;

    localparam int COUNT = 56;
    localparam int READY_DELAY = 12;
    localparam int SEARCH_BITS = 10;
    localparam logic [9:0] RESET_CODE = 10'b10_0010_0100;
    localparam logic RESET_HALF = 1'b1;
    localparam int SETTLE_CYCLES = 16;
    localparam int RESET_CYCLES = 8;
    localparam int CHOP_HALF_CYCLES = 8;
    localparam int INTEGRATE_PERIODS = 4;
    localparam int LONG_BITS = 2;
    localparam int LONG_PERIODS = 8;
    localparam int LATCH_CYCLES = 2;

    localparam realtime PERIOD = 20.0;
    localparam real VDD = 1.8;
    localparam real INPUT_DIFFERENTIAL = 0.8;
    localparam real LSB_V = 50.0e-6;
    localparam real TRIM_BOUND_NS = 25000.0;

    // the loop's finite gain leaves well under a microvolt at the pins
    localparam real RESIDUAL_TOLERANCE_V = 1.0e-6;

    // nominal weights in units of t0
    function automatic real nominal_weight(input int index);
        case (index)
            0: return 1.0;
            1: return 1.5;
            2: return 2.5;
            3: return 4.5;
            4: return 8.0;
            5: return 15.0;
            6: return 27.0;
            7: return 49.0;
            8: return 89.0;
            default: return 162.0;
        endcase
    endfunction

    function automatic real weight(input int index);
        return LSB_V * nominal_weight(index) * (1.0 + ((index % 2 == 0) ? SPREAD : -SPREAD));
    endfunction

    localparam real HALF_WEIGHT_V = 0.5 * LSB_V * (1.0 - SPREAD);

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic trim;
    logic power_on;
    logic preset;
    logic ready;
    logic [9:0] trim_code;
    logic trim_half;
    logic chop;
    logic integrate;
    logic latch;
    logic trim_on;
    logic trim_done;
    logic decision;
    logic [18:0] outputs;

    real inp = VDD / 2 + INPUT_DIFFERENTIAL / 2;
    real inn = VDD / 2 - INPUT_DIFFERENTIAL / 2;
    real vocm = VDD / 2;
    real outp;
    real outn;

    int failures = 0;
    int unknowns = 0;
    bit reset_seen = 1'b0;
    real trim_ns = -1.0;
    real worst_residual_uv = 0.0;

    realtime last_clock = -1.0;
    realtime last_reset = -1.0;
    realtime trim_edge;
    realtime trim_on_rise;
    realtime trim_on_fall;
    realtime trim_done_rise;
    realtime sequencer_ready_rise;
    realtime ready_rise;

    driver_control #(
        .COUNT(COUNT),
        .READY_DELAY(READY_DELAY),
        .SEARCH_BITS(SEARCH_BITS),
        .RESET_CODE(RESET_CODE),
        .RESET_HALF(RESET_HALF),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .CHOP_HALF_CYCLES(CHOP_HALF_CYCLES),
        .INTEGRATE_PERIODS(INTEGRATE_PERIODS),
        .LONG_BITS(LONG_BITS),
        .LONG_PERIODS(LONG_PERIODS),
        .LATCH_CYCLES(LATCH_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .trim(trim),
        .decision(decision),
        .power_on(power_on),
        .preset(preset),
        .ready(ready),
        .trim_code(trim_code),
        .trim_half(trim_half),
        .chop(chop),
        .integrate(integrate),
        .latch(latch),
        .trim_on(trim_on),
        .trim_done(trim_done)
    );

    driver_model #(
        .VDD_V(VDD),
        .OFFSET_V(OFFSET_MV * 1.0e-3),
        .TRIM_WEIGHT_T0_V(weight(0)),
        .TRIM_WEIGHT_T1_V(weight(1)),
        .TRIM_WEIGHT_T2_V(weight(2)),
        .TRIM_WEIGHT_T3_V(weight(3)),
        .TRIM_WEIGHT_T4_V(weight(4)),
        .TRIM_WEIGHT_T5_V(weight(5)),
        .TRIM_WEIGHT_T6_V(weight(6)),
        .TRIM_WEIGHT_T7_V(weight(7)),
        .TRIM_WEIGHT_T8_V(weight(8)),
        .TRIM_WEIGHT_T9_V(weight(9)),
        .TRIM_WEIGHT_HALF_V(HALF_WEIGHT_V),
        .TRIM_RESET_CODE(RESET_CODE),
        .TRIM_RESET_HALF(RESET_HALF),
        .SENSE_THRESHOLD_V(THRESHOLD_UV * 1.0e-6)
    ) driver (
        .power_on(power_on),
        .preset(preset),
        .inp(inp),
        .inn(inn),
        .vocm(vocm),
        .trim_code(trim_code),
        .trim_half(trim_half),
        .latch(latch),
        .outp(outp),
        .outn(outn),
        .decision(decision)
    );

    always #(PERIOD / 2) clk = ~clk;

    assign outputs = {power_on, preset, ready, trim_code, trim_half, chop, integrate, latch, trim_on, trim_done};

    // edge times
    always @(posedge clk) last_clock = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(posedge trim_on) trim_on_rise = $realtime;
    always @(negedge trim_on) trim_on_fall = $realtime;
    always @(posedge trim_done) trim_done_rise = $realtime;
    always @(posedge dut.sequencer_ready) sequencer_ready_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    // registered outputs move only on a clock or reset edge
    always @(outputs) begin
        if (reset_seen && $realtime != last_clock && $realtime != last_reset)
            fail($sformatf("output changed at %.3f ns, away from a clock or reset edge", $realtime));
    end

    // unknown outputs once reset has been asserted
    always @(negedge clk) begin
        if (reset_seen && $isunknown(outputs)) begin
            unknowns++;
            fail("output is x or z");
        end
    end

    // the sense cell is off whenever the driver is, one clock after power_on falls
    logic power_on_before = 1'b0;
    always @(posedge clk) power_on_before <= power_on;
    always @(negedge clk) begin
        if (reset_seen && !power_on && !power_on_before && {chop, integrate, latch, trim_on} !== 4'b0)
            fail("trim_sense driven while the driver is off");
    end

    // the first failures name the slip, and a wrong code repeats on every later cycle
    function automatic void fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, message);
        else if (failures == 21)
            $display("FAIL at %.3f ns: further failures are counted and not shown", $realtime);
    endfunction

    // V(sp) - V(sn) of the model from the equal resistors of the feedback network
    function automatic real summing_difference();
        return -0.5 * (inp - inn + outp - outn);
    endfunction

    // offset at the driver's input that the model sees with a code, less twice the sense threshold
    function automatic real remaining(input logic [9:0] code, input logic half);
        real offset;
        offset = OFFSET_MV * 1.0e-3 - (real'(half) - real'(RESET_HALF)) * HALF_WEIGHT_V;
        for (int bit_index = 0; bit_index < SEARCH_BITS; bit_index++)
            offset -= (real'(code[bit_index]) - real'(RESET_CODE[bit_index])) * weight(bit_index);
        return offset - 2.0 * THRESHOLD_UV * 1.0e-6;
    endfunction

    // the search on signs, each trial with the lower bits and the half element low
    function automatic logic [9:0] expected_code();
        logic [9:0] code;
        code = '0;
        for (int bit_index = SEARCH_BITS - 1; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            if (!(remaining(code, 1'b0) > 0.0))
                code[bit_index] = 1'b0;
        end
        return code;
    endfunction

    // the search reaches its target when the lowest level lies at or below it and the highest less than t0 above
    function automatic bit in_range();
        return remaining('0, 1'b0) >= 0.0 && remaining('1, 1'b0) < weight(0);
    endfunction

    task automatic expect_idle(input logic [9:0] code, input logic half, input logic done, input string where);
        if ({trim_code, trim_half, chop, integrate, latch, trim_on, trim_done} !== {code, half, 4'b0, done})
            fail($sformatf("%s: code %b %b, chop integrate latch trim_on trim_done %b%b%b%b%b, expected code %b %b and trim_done %b",
                           where, trim_code, trim_half, chop, integrate, latch, trim_on, trim_done, code, half, done));
    endtask

    task automatic expect_wake(input logic power_on_value, input logic preset_value, input logic ready_value,
                               input string where);
        if ({power_on, preset, ready} !== {power_on_value, preset_value, ready_value})
            fail($sformatf("%s: power_on preset ready %b%b%b, expected %b%b%b", where, power_on, preset, ready,
                           power_on_value, preset_value, ready_value));
    endtask

    // asynchronous inputs change 7 ns after a rising edge
    task automatic set_enable(input logic value);
        @(posedge clk);
        #7;
        enable = value;
    endtask

    task automatic set_trim(input logic value);
        @(posedge clk);
        #7;
        trim = value;
        if (value)
            trim_edge = $realtime;
    endtask

    task automatic pulse_trim(input int cycles);
        set_trim(1'b1);
        repeat (cycles) @(posedge clk);
        #7;
        trim = 1'b0;
    endtask

    task automatic wake(input string where);
        set_enable(1'b1);
        repeat (3 + COUNT + READY_DELAY + 2) @(posedge clk);
        #1;
    endtask

    // waits for trim_on to rise, checking that ready stays low while a request waits
    task automatic wait_search(input int limit, input bit ready_allowed, input string where, output bit started);
        started = 1'b0;
        for (int cycle = 0; cycle < limit; cycle++) begin
            @(posedge clk);
            #1;
            if (trim_on === 1'b1) begin
                started = 1'b1;
                return;
            end
            if (!ready_allowed && ready !== 1'b0)
                fail({where, ": ready high while a trim request waits"});
        end
        fail({where, ": no search started"});
    endtask

    // cycle by cycle against the schedule of every decision; stops after limit cycles when limit > 0
    task automatic follow_search(input int limit, input bit request_in_hold, input string where,
                                 output bit completed, output logic [9:0] final_code);
        logic [SEARCH_BITS-1:0] code;
        logic done_before;
        int cycle;
        int window;
        logic chop_expected, integrate_expected, latch_expected;

        completed = 1'b0;
        final_code = 'x;
        code = '0;
        done_before = trim_done;
        cycle = 0;

        for (int bit_index = SEARCH_BITS - 1; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            window = 2 * CHOP_HALF_CYCLES * ((bit_index < LONG_BITS) ? LONG_PERIODS : INTEGRATE_PERIODS);
            for (int step = 0; step < SETTLE_CYCLES + RESET_CYCLES + window + LATCH_CYCLES + 1; step++) begin
                @(negedge clk);
                if (step < SETTLE_CYCLES + RESET_CYCLES) begin
                    {chop_expected, integrate_expected, latch_expected} = 3'b000;
                end else if (step < SETTLE_CYCLES + RESET_CYCLES + window) begin
                    chop_expected = ((step - SETTLE_CYCLES - RESET_CYCLES) / CHOP_HALF_CYCLES) % 2;
                    {integrate_expected, latch_expected} = 2'b10;
                end else if (step < SETTLE_CYCLES + RESET_CYCLES + window + LATCH_CYCLES) begin
                    {chop_expected, integrate_expected, latch_expected} = 3'b011;
                end else begin
                    {chop_expected, integrate_expected, latch_expected} = 3'b000;
                end
                if ({trim_code, trim_half, trim_on, chop, integrate, latch, trim_done, power_on, ready}
                        !== {code, 1'b0, 1'b1, chop_expected, integrate_expected, latch_expected, done_before, 2'b10})
                    fail($sformatf("%s, bit %0d, cycle %0d: code %b %b trim_on %b chop %b integrate %b latch %b trim_done %b power_on %b ready %b, expected code %b 0 and %b%b%b%b",
                                   where, bit_index, step, trim_code, trim_half, trim_on, chop, integrate, latch,
                                   trim_done, power_on, ready, code, 1'b1, chop_expected, integrate_expected,
                                   latch_expected));
                cycle++;
                if (limit > 0 && cycle >= limit)
                    return;
            end

            // the decision that the logic samples at the next edge
            if (decision !== 1'b1)
                code[bit_index] = 1'b0;
        end

        final_code = code;
        for (int step = 0; step <= READY_DELAY; step++) begin
            @(negedge clk);
            if (request_in_hold && step == 1)
                fork
                    pulse_trim(2);
                join_none
            if ({trim_code, trim_half, chop, integrate, latch, trim_on, trim_done, power_on, ready}
                    !== {final_code, 1'b1, 4'b0, 1'b1, 1'b1, step == READY_DELAY && !request_in_hold})
                fail($sformatf("%s, %0d cycles after the last decision: code %b %b trim_on %b trim_done %b ready %b, expected code %b 1",
                               where, step, trim_code, trim_half, trim_on, trim_done, ready, final_code));
        end
        completed = 1'b1;
    endtask

    // the model's V(sp) - V(sn) against the sense threshold, within half an LSB at the driver's input
    task automatic check_residual(input logic [9:0] code, input string where);
        logic [9:0] expected;
        real residual;
        real bound;

        repeat (50) @(negedge clk);
        expected = expected_code();
        residual = 2.0 * (summing_difference() - THRESHOLD_UV * 1.0e-6);
        $display("%s: code %b %b, offset at the driver's input %.2f uV from twice the sense threshold", where, code,
                 trim_half, residual * 1e6);
        if (code !== expected || trim_half !== 1'b1)
            fail($sformatf("%s: search ended on code %b %b, expected %b 1", where, code, trim_half, expected));
        if (in_range()) begin
            bound = (HALF_WEIGHT_V > weight(0) - HALF_WEIGHT_V) ? HALF_WEIGHT_V : weight(0) - HALF_WEIGHT_V;
            if (residual < -bound - RESIDUAL_TOLERANCE_V || residual > bound + RESIDUAL_TOLERANCE_V)
                fail($sformatf("%s: residual %.2f uV at the driver's input, beyond half an LSB", where,
                               residual * 1e6));
            if ((residual < 0 ? -residual : residual) * 1e6 > worst_residual_uv)
                worst_residual_uv = (residual < 0 ? -residual : residual) * 1e6;
        end else begin
            $display("%s: offset out of the trim range", where);
            if (code !== '0 && code !== '1)
                fail($sformatf("%s: an offset out of range ended on code %b, not at an end", where, code));
        end
    endtask

    // enable falls mid-search: power-down at once, and the held code back one clock later
    task automatic check_abort(input logic [9:0] code, input logic half, input logic done, input string where);
        set_enable(1'b0);
        repeat (3) @(posedge clk);
        #1;
        expect_wake(1'b0, 1'b0, 1'b0, {where, ", power-down"});
        @(posedge clk);
        #1;
        expect_wake(1'b0, 1'b0, 1'b0, {where, ", one clock later"});
        expect_idle(code, half, done, {where, ", one clock later"});
        repeat (20) begin
            @(negedge clk);
            expect_wake(1'b0, 1'b0, 1'b0, {where, ", staying off"});
            expect_idle(code, half, done, {where, ", staying off"});
        end
    endtask

    // a search started from a request that waited for ready
    task automatic check_pending_start(input string where);
        bit started;
        wait_search(READY_DELAY + COUNT + 200, 1'b0, where, started);
        if (started && trim_on_rise - sequencer_ready_rise != PERIOD)
            fail($sformatf("%s: search started %.3f ns after the sequencer's ready", where,
                           trim_on_rise - sequencer_ready_rise));
    endtask

    // no search for a while, with ready high
    task automatic check_quiet(input int cycles, input logic [9:0] code, input logic half, input logic done,
                               input string where);
        repeat (cycles) begin
            @(negedge clk);
            expect_wake(1'b1, 1'b0, 1'b1, where);
            expect_idle(code, half, done, where);
        end
    endtask

    logic [9:0] searched_code;
    logic [9:0] held_code;
    bit started;
    bit completed;

    initial begin
        real lower;

        // the bound on the residual needs every weight within t0 of the sum of the lower ones
        lower = 0.0;
        for (int bit_index = 1; bit_index < SEARCH_BITS; bit_index++) begin
            lower += weight(bit_index - 1);
            if (weight(bit_index) > weight(0) + lower)
                $fatal(1, "driver_control_tb: the weight of t%0d leaves a gap at SPREAD = %g", bit_index, SPREAD);
        end

        // reset with every input unknown
        enable = 1'bx;
        trim = 1'bx;
        #1;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        if ($isunknown(outputs))
            unknowns++;
        expect_wake(1'b0, 1'b0, 1'b0, "reset before the first clock");
        expect_idle(RESET_CODE, RESET_HALF, 1'b0, "reset before the first clock");
        repeat (3) @(posedge clk);
        #1;
        expect_idle(RESET_CODE, RESET_HALF, 1'b0, "reset with the inputs unknown");

        enable = 1'b0;
        trim = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        expect_wake(1'b0, 1'b0, 1'b0, "idle after reset");
        expect_idle(RESET_CODE, RESET_HALF, 1'b0, "idle after reset");

        // trim held high from ready: one search, and ready back after the ready delay
        wake("first wake");
        expect_wake(1'b1, 1'b0, 1'b1, "first wake");
        set_trim(1'b1);
        wait_search(10, 1'b1, "trim from ready", started);
        if (trim_on_rise - trim_edge < 2 * PERIOD || trim_on_rise - trim_edge > 3 * PERIOD)
            fail($sformatf("search started %.3f ns after trim", trim_on_rise - trim_edge));
        follow_search(0, 1'b0, "trim from ready", completed, searched_code);
        trim_ns = trim_done_rise - trim_edge;
        if (trim_ns > TRIM_BOUND_NS)
            fail($sformatf("trim took %.1f ns", trim_ns));
        if (trim_on_fall != trim_done_rise)
            fail("trim_on fell apart from the rise of trim_done");
        if (ready_rise - trim_on_fall != READY_DELAY * PERIOD)
            fail($sformatf("ready rose %.3f ns after the last decision", ready_rise - trim_done_rise));
        check_residual(trim_code, "trim from ready");
        check_quiet(FULL ? 300 : 20, searched_code, 1'b1, 1'b1, "trim held high");

        if (FULL) begin
            set_trim(1'b0);

            // request in preset, started at ready, then enable falls mid-search
            set_enable(1'b0);
            repeat (10) @(posedge clk);
            set_enable(1'b1);
            repeat (10) @(posedge clk);
            if (preset !== 1'b1)
                fail("not in preset for the request in preset");
            pulse_trim(3);
            check_pending_start("trim in preset");
            follow_search(300, 1'b0, "trim in preset", completed, held_code);
            check_abort(searched_code, 1'b1, 1'b1, "enable low mid-search");

            // request while powered down, and a request in the ready delay
            pulse_trim(3);
            set_enable(1'b1);
            check_pending_start("trim while powered down");
            follow_search(0, 1'b1, "trim while powered down", completed, held_code);
            if (held_code !== searched_code)
                fail($sformatf("the second search ended on code %0d, the first on %0d", held_code, searched_code));
            wait_search(10, 1'b0, "trim in the ready delay", started);
            if (ready_rise > trim_on_fall)
                fail("ready rose between the search and the request in its ready delay");
            if (started && trim_on_rise - trim_on_fall != (READY_DELAY + 1) * PERIOD)
                fail($sformatf("the request in the ready delay started %.3f ns after the last decision",
                               trim_on_rise - trim_on_fall));
            follow_search(150, 1'b0, "trim in the ready delay", completed, held_code);
            check_abort(searched_code, 1'b1, 1'b1, "enable low in the repeated search");

            // request after preset, before ready, then reset mid-search
            set_enable(1'b1);
            repeat (3 + COUNT + 3) @(posedge clk);
            if (preset !== 1'b0 || ready !== 1'b0)
                fail("not between preset and ready for the request there");
            pulse_trim(2);
            check_pending_start("trim before ready");
            follow_search(500, 1'b0, "trim before ready", completed, held_code);
            #5;
            rst_n = 1'b0;
            #1;
            expect_wake(1'b0, 1'b0, 1'b0, "reset mid-search");
            expect_idle(RESET_CODE, RESET_HALF, 1'b0, "reset mid-search");
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            repeat (3 + COUNT + READY_DELAY + 2) @(posedge clk);
            #1;
            expect_wake(1'b1, 1'b0, 1'b1, "wake after reset mid-search");
            check_quiet(100, RESET_CODE, RESET_HALF, 1'b0, "no search after reset mid-search");

            // enable falls mid-search before any search has completed
            set_trim(1'b1);
            wait_search(10, 1'b1, "first search after reset", started);
            follow_search(800, 1'b0, "first search after reset", completed, held_code);
            check_abort(RESET_CODE, RESET_HALF, 1'b0, "enable low in the first search after reset");
            set_trim(1'b0);

            // reset drops a waiting request
            pulse_trim(3);
            repeat (5) @(posedge clk);
            #5;
            rst_n = 1'b0;
            repeat (3) @(negedge clk);
            rst_n = 1'b1;
            wake("wake after a request and reset");
            check_quiet(100, RESET_CODE, RESET_HALF, 1'b0, "no search after a request and reset");
        end

        $display("bench_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("trim_ns = %.1f", trim_ns);
        $display("trim_residual_uv = %.2f", worst_residual_uv);
        $finish;
    end

endmodule
