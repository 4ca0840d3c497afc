`timescale 1ns/1ps

module trim_record_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime TRIM_LIMIT = 40000.0;
    localparam realtime SETTLED = 1000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic trim = 1'b0;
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

    real vdd_v;
    real inp, inn, vocm;
    real outp, outn;
    realtime request;

    driver_control control (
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

    // the bench writes trim_parameters.svh from the transistor runs of its corner and sample
    driver_model #(
`include "trim_parameters.svh"
    ) model (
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

    // inputs shorted at vdd/2, so the output carries the offset alone
    initial begin
        if (!$value$plusargs("vdd=%f", vdd_v)) $fatal(1, "trim_record_tb: no +vdd");
        inp = 0.5 * vdd_v;
        inn = 0.5 * vdd_v;
        vocm = 0.5 * vdd_v;

        #(3.3 * PERIOD) rst_n = 1'b1;
        #(2.1 * PERIOD) enable = 1'b1;
        wait (ready === 1'b1);
        #(10.3 * PERIOD) trim = 1'b1;
        request = $realtime;

        fork
            wait (trim_done === 1'b1);
            #(TRIM_LIMIT) $fatal(1, "trim_record_tb: trim_done did not rise within %0.0f ns", TRIM_LIMIT);
        join_any
        disable fork;
        $display("trim_ns = %0.1f", $realtime - request);

        wait (ready === 1'b1);
        #(SETTLED);
        $display("trim_code = %b", trim_code);
        $display("trim_half = %b", trim_half);
        $display("trimmed_signed_uv = %0.3f", -(outp - outn) * 1.0e6);
        $display("trimmed_uv = %0.3f", ((outp - outn) < 0.0 ? -(outp - outn) : (outp - outn)) * 1.0e6);
        $finish;
    end

endmodule
