`timescale 1ns/1ps

module driver_control #(
    parameter int COUNT = 56,
    parameter int READY_DELAY = 12,
    parameter int SEARCH_BITS = 10,
    parameter logic [SEARCH_BITS-1:0] RESET_CODE = 10'b10_0010_0100,
    parameter logic RESET_HALF = 1'b1,
    parameter int SETTLE_CYCLES = 16,
    parameter int RESET_CYCLES = 8,
    parameter int CHOP_HALF_CYCLES = 8,
    parameter int INTEGRATE_PERIODS = 4,
    parameter int LONG_BITS = 2,
    parameter int LONG_PERIODS = 8,
    parameter int LATCH_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic trim,
    input  logic decision,
    output logic power_on,
    output logic preset,
    output logic ready,
    output logic [SEARCH_BITS-1:0] trim_code,
    output logic trim_half,
    output logic chop,
    output logic integrate,
    output logic latch,
    output logic trim_on,
    output logic trim_done
);

    logic sequencer_ready;
    logic busy;

    wake_sequencer #(
        .COUNT(COUNT),
        .READY_DELAY(READY_DELAY)
    ) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .power_on(power_on),
        .preset(preset),
        .ready(sequencer_ready)
    );

    offset_trim #(
        .SEARCH_BITS(SEARCH_BITS),
        .RESET_CODE(RESET_CODE),
        .RESET_HALF(RESET_HALF),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .RESET_CYCLES(RESET_CYCLES),
        .CHOP_HALF_CYCLES(CHOP_HALF_CYCLES),
        .INTEGRATE_PERIODS(INTEGRATE_PERIODS),
        .LONG_BITS(LONG_BITS),
        .LONG_PERIODS(LONG_PERIODS),
        .LATCH_CYCLES(LATCH_CYCLES),
        .READY_DELAY(READY_DELAY)
    ) trimmer (
        .clk(clk),
        .rst_n(rst_n),
        .trim(trim),
        .decision(decision),
        .sequencer_ready(sequencer_ready),
        .power_on(power_on),
        .trim_code(trim_code),
        .trim_half(trim_half),
        .chop(chop),
        .integrate(integrate),
        .latch(latch),
        .trim_on(trim_on),
        .trim_done(trim_done),
        .busy(busy)
    );

    // busy is already high while a request waits, so ready cannot rise for one cycle before a pending search
    assign ready = sequencer_ready && !busy;

endmodule
