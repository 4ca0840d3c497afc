`timescale 1ns/1ps

// The gain, frequency, slew, offset and start-up defaults are the typical corner's, from the model bench
// (Driver model, Parameters); the trim weights are the nominal ones at an LSB of 50 uV.
module driver_model #(
    parameter real VDD_V = 1.8,
    parameter real GAIN_DB = 166.0,
    parameter real GBW_HZ = 52.92e6,
    parameter real POLE2_HZ = 67.85e6,
    parameter real INPUT_POLE_HZ = 15.00e6,
    parameter real DOUBLET_ZERO_HZ = 35.68e3,
    parameter real DOUBLET_POLE_HZ = 37.06e3,
    parameter real SLEW_V_PER_US = 31.64,
    parameter real OFFSET_V = 28.81e-6,
    parameter real POWERDOWN_GAIN_V_PER_V = 0.5942,
    parameter real BIAS_START_NS = 447.9,
    parameter real STEP_NS = 0.05,
    parameter real TRIM_WEIGHT_T0_V = 50.0e-6,
    parameter real TRIM_WEIGHT_T1_V = 75.0e-6,
    parameter real TRIM_WEIGHT_T2_V = 125.0e-6,
    parameter real TRIM_WEIGHT_T3_V = 225.0e-6,
    parameter real TRIM_WEIGHT_T4_V = 400.0e-6,
    parameter real TRIM_WEIGHT_T5_V = 750.0e-6,
    parameter real TRIM_WEIGHT_T6_V = 1.35e-3,
    parameter real TRIM_WEIGHT_T7_V = 2.45e-3,
    parameter real TRIM_WEIGHT_T8_V = 4.45e-3,
    parameter real TRIM_WEIGHT_T9_V = 8.1e-3,
    parameter real TRIM_WEIGHT_HALF_V = 25.0e-6,
    parameter logic [9:0] TRIM_RESET_CODE = 10'b10_0010_0100,
    parameter logic TRIM_RESET_HALF = 1'b1,
    parameter real SENSE_THRESHOLD_V = 0.0
) (
    input  logic power_on,
    input  logic preset,
    input  real  inp,
    input  real  inn,
    input  real  vocm,
    input  logic [9:0] trim_code = TRIM_RESET_CODE,
    input  logic trim_half = TRIM_RESET_HALF,
    input  logic latch = 1'b0,
    output real  outp,
    output real  outn,
    output logic decision
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = STEP_NS * 1.0e-9;
    localparam real BETA = 0.5;

    localparam real GAIN = 10.0 ** (GAIN_DB / 20.0);
    localparam real POLE1_HZ = GBW_HZ / GAIN;

    // exact hold-step coefficients of each first-order section
    localparam real DECAY1 = $exp(-2.0 * PI * POLE1_HZ * STEP_S);
    localparam real DECAY2 = $exp(-2.0 * PI * POLE2_HZ * STEP_S);
    localparam real DECAY3 = $exp(-2.0 * PI * DOUBLET_POLE_HZ * STEP_S);
    localparam real DECAY_INPUT = $exp(-2.0 * PI * INPUT_POLE_HZ * STEP_S);
    localparam real DIRECT = DOUBLET_POLE_HZ / DOUBLET_ZERO_HZ;
    localparam real SLEW_STEP_V = SLEW_V_PER_US * STEP_NS * 1.0e-3;

    // 1 - exp(-x), exact where x is too small for the difference
    function automatic real rise(input real x);
        if (x < 1.0e-6) return x - 0.5 * x * x;
        return 1.0 - $exp(-x);
    endfunction

    localparam real GAIN1 = GAIN * rise(2.0 * PI * POLE1_HZ * STEP_S);

    real input_filtered;
    real first, second, third;
    real differential, common;
    real bias_ready_ns;
    logic bias_ready;
    logic powered;
    logic running;

    function automatic real trim_weight(input int index);
        case (index)
            0: return TRIM_WEIGHT_T0_V;
            1: return TRIM_WEIGHT_T1_V;
            2: return TRIM_WEIGHT_T2_V;
            3: return TRIM_WEIGHT_T3_V;
            4: return TRIM_WEIGHT_T4_V;
            5: return TRIM_WEIGHT_T5_V;
            6: return TRIM_WEIGHT_T6_V;
            7: return TRIM_WEIGHT_T7_V;
            8: return TRIM_WEIGHT_T8_V;
            default: return TRIM_WEIGHT_T9_V;
        endcase
    endfunction

    // each pin against its level in the reset code, a high pin lowering the offset
    function automatic real trim_shift(input logic [9:0] code, input logic half);
        real shift;
        if ($isunknown(code) || $isunknown(half)) return 0.0;
        shift = -(real'(half) - real'(TRIM_RESET_HALF)) * TRIM_WEIGHT_HALF_V;
        for (int index = 0; index < 10; index++)
            shift -= (real'(code[index]) - real'(TRIM_RESET_CODE[index])) * trim_weight(index);
        return shift;
    endfunction

    wire real trim_offset = trim_shift(trim_code, trim_half);

    function automatic real finite(input real value);
        if (value != value || value > 1.0e6 || value < -1.0e6) return 0.0;
        return value;
    endfunction

    function automatic real clamp(input real value);
        if (value > VDD_V) return VDD_V;
        if (value < 0.0) return 0.0;
        return value;
    endfunction

    initial begin
        input_filtered = 0.0;
        first = 0.0;
        second = 0.0;
        third = 0.0;
        differential = 0.0;
        common = 0.0;
        bias_ready = 1'b0;
        powered = 1'b0;
        running = 1'b0;
        bias_ready_ns = 0.0;
        outp = 0.0;
        outn = 0.0;
        if (GAIN_DB <= 0.0 || GBW_HZ <= 0.0 || POLE2_HZ <= 0.0 || DOUBLET_ZERO_HZ <= 0.0
                || DOUBLET_POLE_HZ <= 0.0 || INPUT_POLE_HZ <= 0.0 || SLEW_V_PER_US <= 0.0 || STEP_NS <= 0.0)
            $fatal(1, "driver_model: every gain, frequency, slew and step parameter must be positive");
        for (int index = 0; index < 10; index++)
            if (!(trim_weight(index) > 0.0))
                $fatal(1, "driver_model: the weight of t%0d must be positive", index);
        if (!(TRIM_WEIGHT_HALF_V > 0.0))
            $fatal(1, "driver_model: the weight of t_half must be positive");
    end

    always #(STEP_NS) begin : step
        real input_diff, input_common;
        real first_next, second_next, third_next, output_next;
        real held, gain_total, amplifier_input;

        input_diff = finite(inp) - finite(inn);
        input_common = 0.5 * (finite(inp) + finite(inn));

        // bias start-up, counted from the rise of power_on
        if (power_on === 1'b1 && !powered) bias_ready_ns = $realtime + BIAS_START_NS;
        powered = (power_on === 1'b1);
        bias_ready = powered && $realtime >= bias_ready_ns;

        // the lead capacitors across Rf put a pole on the signal path alone
        if (running) input_filtered = DECAY_INPUT * input_filtered + (1.0 - DECAY_INPUT) * input_diff;
        else input_filtered = input_diff;

        if (power_on !== 1'b1) begin
            // feedback and sense resistors tie the outputs to the inputs
            running = 1'b0;
            differential = POWERDOWN_GAIN_V_PER_V * input_diff;
            common = input_common;
            first = differential;
            second = differential;
            third = differential;
        end else if (preset !== 1'b0) begin
            running = 1'b0;
            differential = 0.0;
            common = finite(vocm);
            first = 0.0;
            second = 0.0;
            third = 0.0;
        end else if (!bias_ready) begin
            // released before the bias is up: the outputs keep their last value
            running = 1'b0;
        end else begin
            running = 1'b1;
            common = finite(vocm);

            // implicit loop step: the output is affine in the amplifier input over one step,
            // which removes the one-step delay from the loop
            held = DECAY1 * first;
            second_next = DECAY2 * second + (1.0 - DECAY2) * held;
            third_next = DECAY3 * third + (1.0 - DECAY3) * second_next;
            output_next = DIRECT * second_next + (1.0 - DIRECT) * third_next;
            gain_total = (1.0 - DECAY2) * GAIN1;
            gain_total = DIRECT * gain_total + (1.0 - DIRECT) * (1.0 - DECAY3) * gain_total;
            amplifier_input = -BETA * (input_filtered + OFFSET_V + trim_offset + output_next) / (1.0 + BETA * gain_total);

            // soft slew limit on the dominant stage, linear for small steps
            first_next = held + GAIN1 * amplifier_input;
            first_next = first + SLEW_STEP_V * $tanh((first_next - first) / SLEW_STEP_V);

            second = DECAY2 * second + (1.0 - DECAY2) * first_next;
            third = DECAY3 * third + (1.0 - DECAY3) * second;
            first = first_next;
            differential = DIRECT * second + (1.0 - DIRECT) * third;
        end

        outp = clamp(common + 0.5 * differential);
        outn = clamp(common - 0.5 * differential);
    end

    // the sense latch compares V(sp) - V(sn), with sp = (inn + outn)/2 and sn = (inp + outp)/2
    initial decision = 1'b0;
    always @(posedge latch)
        decision <= -0.5 * (finite(inp) - finite(inn) + outp - outn) > SENSE_THRESHOLD_V;

endmodule
