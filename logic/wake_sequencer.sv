`timescale 1ns/1ps

module wake_sequencer #(
    parameter int COUNT = 56,
    parameter int READY_DELAY = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic power_on,
    output logic preset,
    output logic ready
);

    if (COUNT < 1 || READY_DELAY < 1) begin : parameter_check
        $error("COUNT and READY_DELAY must be 1 or more");
    end

    localparam int LONGEST = (COUNT > READY_DELAY) ? COUNT : READY_DELAY;
    localparam int WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {
        OFF,
        PRESETTING,
        SETTLING,
        READY
    } state_t;

    state_t state;
    logic [WIDTH-1:0] count;
    logic enable_meta;
    logic enable_sync;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // wake sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            power_on <= 1'b0;
            preset <= 1'b0;
            ready <= 1'b0;
        end else if (!enable_sync) begin
            state <= OFF;
            count <= '0;
            power_on <= 1'b0;
            preset <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state <= PRESETTING;
                    count <= '0;
                    power_on <= 1'b1;
                    preset <= 1'b1;
                end

                PRESETTING: begin
                    if (count == WIDTH'(COUNT - 1)) begin
                        state <= SETTLING;
                        count <= '0;
                        preset <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLING: begin
                    if (count == WIDTH'(READY_DELAY - 1)) begin
                        state <= READY;
                        count <= '0;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: begin
                    state <= READY;
                end
            endcase
        end
    end

endmodule
