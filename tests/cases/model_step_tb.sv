`timescale 1ns/1ps

module model_step_tb;

    logic power_on;
    logic preset;
    real inp, inn, vocm;
    real outp, outn;
    real level_v;
    real vdd_v;
    integer file;
    string path;

    // the bench writes model_parameters.svh from the transistor runs of its corner
    driver_model #(
`include "model_parameters.svh"
    ) dut (
        .power_on(power_on),
        .preset(preset),
        .inp(inp),
        .inn(inn),
        .vocm(vocm),
        .outp(outp),
        .outn(outn)
    );

    task automatic drive(input real vid);
        inp = 0.5 * vdd_v + 0.5 * vid;
        inn = 0.5 * vdd_v - 0.5 * vid;
    endtask

    // 1 ns linear edge
    task automatic edge_to(input real from_v, input real to_v);
        for (int k = 1; k <= 100; k++) begin
            #0.01;
            drive(from_v + (to_v - from_v) * k / 100.0);
        end
    endtask

    initial begin
        if (!$value$plusargs("level=%f", level_v)) $fatal(1, "model_step_tb: no +level");
        if (!$value$plusargs("vdd=%f", vdd_v)) $fatal(1, "model_step_tb: no +vdd");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_step_tb: no +out");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_step_tb: cannot open %s", path);
        $fwrite(file, "time vid vod preset\n");

        // woken through preset, then held long enough at the low level for every tail to go
        vocm = 0.5 * vdd_v;
        power_on = 1'b1;
        preset = 1'b1;
        drive(-level_v);
        #1500 preset = 1'b0;
        #2500;

        edge_to(-level_v, level_v);
        #1999;
        edge_to(level_v, -level_v);
        #1999;
        $fclose(file);
        $finish;
    end

    // record from 100 ns before the release
    initial begin
        #1400;
        forever begin
            $fwrite(file, "%.6e %.9e %.9e %0d\n", $realtime * 1.0e-9, inp - inn, outp - outn, preset);
            #0.1;
        end
    end

endmodule
