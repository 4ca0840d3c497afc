`timescale 1ns/1ps

module model_record_tb #(
    parameter real STEP_NS = 0.25,
    parameter real VDD_V = 1.8,
    parameter real AMPLITUDE_V = 0.8,
    parameter int SAMPLES = 16384,
    parameter int CYCLES = 1637,
    parameter real SAMPLE_PERIOD_NS = 1000.0,
    parameter real ACQUISITION_NS = 200.0,
    parameter real START_NS = 30000.0
) ();

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY_PER_NS = CYCLES / (SAMPLES * SAMPLE_PERIOD_NS);

    logic power_on;
    logic preset;
    real inp, inn, vocm;
    real outp, outn;
    integer file;
    string path;

    driver_model #(.VDD_V(VDD_V), .STEP_NS(STEP_NS)) dut (
        .power_on(power_on),
        .preset(preset),
        .inp(inp),
        .inn(inn),
        .vocm(vocm),
        .outp(outp),
        .outn(outn)
    );

    function automatic real tone(input real time_ns);
        return AMPLITUDE_V * $sin(2.0 * PI * FREQUENCY_PER_NS * time_ns);
    endfunction

    // source, updated half a model step away from the model's own updates
    initial begin
        vocm = 0.5 * VDD_V;
        inp = 0.5 * VDD_V;
        inn = 0.5 * VDD_V;
        #(0.5 * STEP_NS);
        forever begin
            inp = 0.5 * VDD_V + 0.5 * tone($realtime);
            inn = 0.5 * VDD_V - 0.5 * tone($realtime);
            #(STEP_NS);
        end
    end

    // wake through preset as the sequencer does, then sample at the end of each acquisition window
    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_record_tb: no +out");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_record_tb: cannot open %s", path);
        $fwrite(file, "index time vid vod\n");
        power_on = 1'b1;
        preset = 1'b1;
        #1120 preset = 1'b0;
        #(START_NS - 1120.0 + ACQUISITION_NS);
        for (int index = 0; index < SAMPLES; index++) begin
            $fwrite(file, "%0d %.6f %.12e %.12e\n", index, $realtime, inp - inn, outp - outn);
            #(SAMPLE_PERIOD_NS);
        end
        $fclose(file);
        $finish;
    end

endmodule
