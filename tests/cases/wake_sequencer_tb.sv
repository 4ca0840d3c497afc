`timescale 1ns/1ps

module wake_sequencer_tb;

    parameter int COUNT = 56;
    parameter int READY_DELAY = 12;

    // the output check needs counts that cover the driver's wake-up
    parameter bit CHECK_OUTPUT = 1'b1;

    localparam realtime PERIOD = 20.0;
    localparam logic [9:0] RESET_CODE = 10'b10_0010_0100;
    localparam logic RESET_HALF = 1'b1;
    localparam realtime TOLERANCE = 0.001;

    // full-scale differential input, and 0.05% of the 1.6 V step
    localparam real VDD = 1.8;
    localparam real INPUT_DIFFERENTIAL = 0.8;
    localparam real SETTLED_BAND = 0.0008;
    localparam real FINAL_BAND = 0.01;
    localparam int HOLD_CYCLES = 150;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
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
    real ready_outputs[$];

    int failures = 0;
    int unknowns = 0;
    bit reset_seen = 1'b0;

    realtime last_clock = -1.0;
    realtime last_reset = -1.0;
    realtime enable_edge;
    realtime wake_start;
    realtime power_on_rise;
    realtime power_on_fall;
    realtime preset_rise;
    realtime preset_fall;
    realtime ready_rise;

    // the control top with trim held low, so the trim outputs must stay idle
    driver_control #(
        .COUNT(COUNT),
        .READY_DELAY(READY_DELAY)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .trim(1'b0),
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
        .VDD_V(VDD)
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

    // $isunknown is given a vector because it always returns 1 on a concatenation in Icarus 13
    assign outputs = {power_on, preset, ready, trim_code, trim_half, chop, integrate, latch, trim_on, trim_done};

    // edge times
    always @(posedge clk) last_clock = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(posedge power_on) power_on_rise = $realtime;
    always @(negedge power_on) power_on_fall = $realtime;
    always @(posedge preset) preset_rise = $realtime;
    always @(negedge preset) preset_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    // registered outputs move only on a clock or reset edge
    always @(outputs) begin
        if (reset_seen && $realtime != last_clock && $realtime != last_reset)
            fail($sformatf("output changed at %.3f ns, away from a clock or reset edge", $realtime));
    end

    // trim outputs idle at every clock once reset has been asserted
    always @(negedge clk) begin
        if (reset_seen && {trim_code, trim_half, chop, integrate, latch, trim_on, trim_done}
                !== {RESET_CODE, RESET_HALF, 5'b0})
            fail($sformatf("trim outputs moved without a request: code %b %b, chop integrate latch trim_on trim_done %b%b%b%b%b",
                           trim_code, trim_half, chop, integrate, latch, trim_on, trim_done));
    end

    // unknown outputs once reset has been asserted
    always @(negedge clk) begin
        if (reset_seen && $isunknown(outputs)) begin
            unknowns++;
            fail("output is x or z");
        end
    end

    // differential output, every nanosecond while ready
    always #1 begin
        if (ready === 1'b1)
            ready_outputs.push_back(outp - outn);
    end

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %.3f ns: %s", $realtime, message);
    endfunction

    function automatic bit near(input realtime value, input realtime expected);
        return (value > expected - TOLERANCE) && (value < expected + TOLERANCE);
    endfunction

    task automatic expect_outputs(input logic power_on_value, input logic preset_value,
                                  input logic ready_value, input string where);
        if ({power_on, preset, ready} !== {power_on_value, preset_value, ready_value})
            fail($sformatf("%s: power_on preset ready %b%b%b, expected %b%b%b", where,
                           power_on, preset, ready, power_on_value, preset_value, ready_value));
    endtask

    // enable changes 7 ns after a rising edge, away from the sampling edge
    task automatic set_enable(input logic value);
        @(posedge clk);
        #7;
        enable = value;
        enable_edge = $realtime;
    endtask

    // every output from ready onwards within 0.05% of the step of the last one
    task automatic check_settled(input string where);
        real final_output;
        real worst = 0.0;
        real deviation;

        if (!CHECK_OUTPUT)
            return;
        if (ready_outputs.size() == 0) begin
            fail({where, ": no output sampled while ready"});
            return;
        end
        final_output = ready_outputs[ready_outputs.size() - 1];
        foreach (ready_outputs[i]) begin
            deviation = ready_outputs[i] - final_output;
            if (deviation < 0.0)
                deviation = -deviation;
            if (deviation > worst)
                worst = deviation;
        end

        if (worst > SETTLED_BAND)
            fail($sformatf("%s: output %.3f mV from final while ready", where, worst * 1e3));
        if (final_output > -INPUT_DIFFERENTIAL + FINAL_BAND || final_output < -INPUT_DIFFERENTIAL - FINAL_BAND)
            fail($sformatf("%s: final output %.4f V for an input of %.4f V", where, final_output,
                           INPUT_DIFFERENTIAL));
    endtask

    task automatic full_wake(input string where);
        ready_outputs.delete();
        set_enable(1'b1);
        repeat (3 + COUNT + READY_DELAY + 2) @(posedge clk);
        #1;
        expect_outputs(1'b1, 1'b0, 1'b1, {where, ", after wake"});

        if (power_on_rise - enable_edge < 2 * PERIOD || power_on_rise - enable_edge > 3 * PERIOD)
            fail($sformatf("%s: power_on rose %.3f ns after enable", where, power_on_rise - enable_edge));
        if (!near(preset_rise, power_on_rise))
            fail($sformatf("%s: preset and power_on rose apart", where));
        if (!near(preset_fall - preset_rise, COUNT * PERIOD))
            fail($sformatf("%s: preset width %.3f ns", where, preset_fall - preset_rise));
        if (!near(ready_rise - preset_fall, READY_DELAY * PERIOD))
            fail($sformatf("%s: ready rose %.3f ns after preset fell", where, ready_rise - preset_fall));

        // ready holds while enabled, long enough for the output to be final
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            expect_outputs(1'b1, 1'b0, 1'b1, {where, ", holding"});
        end
        check_settled(where);
    endtask

    task automatic power_down(input string where);
        set_enable(1'b0);
        repeat (3) @(posedge clk);
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, where);
        if (power_on_fall - enable_edge < 2 * PERIOD || power_on_fall - enable_edge > 3 * PERIOD)
            fail($sformatf("%s: power_on fell %.3f ns after enable", where, power_on_fall - enable_edge));
        repeat (5) begin
            @(negedge clk);
            expect_outputs(1'b0, 1'b0, 1'b0, {where, ", staying off"});
        end
    endtask

    int abort_cycles[6];

    initial begin
        // reset with enable unknown
        enable = 1'bx;
        #1;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        if ($isunknown(outputs))
            unknowns++;
        expect_outputs(1'b0, 1'b0, 1'b0, "reset before the first clock");
        repeat (3) @(posedge clk);
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "reset with enable unknown");

        // release reset with enable low
        enable = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        expect_outputs(1'b0, 1'b0, 1'b0, "idle after reset");

        full_wake("first wake");
        power_down("enable low while ready");

        // enable falls at every stage, then a full wake shows the counter cleared
        abort_cycles = '{1, 2, 3, 3 + COUNT / 2, 3 + COUNT, 3 + COUNT + READY_DELAY / 2};
        foreach (abort_cycles[i]) begin
            wake_start = $realtime;
            set_enable(1'b1);
            repeat (abort_cycles[i]) @(posedge clk);
            power_down($sformatf("enable low after %0d cycles", abort_cycles[i]));

            // an abort within the synchroniser latency of ready can let ready rise
            if (abort_cycles[i] < COUNT + READY_DELAY && ready_rise > wake_start)
                fail($sformatf("ready rose in the wake aborted after %0d cycles", abort_cycles[i]));

            full_wake($sformatf("wake after the abort at %0d cycles", abort_cycles[i]));
            power_down("enable low after the wake");
        end

        // reset mid-count clears everything at once
        set_enable(1'b1);
        repeat (3 + COUNT / 2) @(posedge clk);
        #5;
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "reset mid-count");
        enable = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        expect_outputs(1'b0, 1'b0, 1'b0, "idle after reset mid-count");
        full_wake("wake after reset mid-count");

        // reset while ready, with enable still high, restarts the wake
        #5;
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, 1'b0, "reset while ready");
        @(negedge clk);
        ready_outputs.delete();
        rst_n = 1'b1;
        wake_start = $realtime;
        repeat (3 + COUNT + READY_DELAY + 2) @(posedge clk);
        #1;
        expect_outputs(1'b1, 1'b0, 1'b1, "wake after reset release");
        if (power_on_rise - wake_start < 2 * PERIOD || power_on_rise - wake_start > 3 * PERIOD)
            fail($sformatf("power_on rose %.3f ns after reset release", power_on_rise - wake_start));
        if (!near(preset_fall - preset_rise, COUNT * PERIOD))
            fail($sformatf("wake after reset release: preset width %.3f ns", preset_fall - preset_rise));
        repeat (HOLD_CYCLES) @(negedge clk);
        check_settled("wake after reset release");
        power_down("enable low after reset release");

        $display("bench_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
