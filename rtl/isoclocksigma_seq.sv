// ----------------------------------------------------------------------------
// isoclocksigma_seq.sv    wake-up sequencer of the modulator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module isoclocksigma_seq #(
    parameter int RESET_CLOCKS   = 16,
    parameter int DISCARD_OUTPUTS = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic mode_request,
    output logic pd,
    output logic rst,
    output logic mode,
    output logic ready
);

    typedef enum logic [1:0] {
        OFF     = 2'd0,
        RESET   = 2'd1,
        DISCARD = 2'd2,
        RUN     = 2'd3
    } state_t;

    state_t      state;
    logic [1:0]  enable_sync;
    logic [1:0]  mode_sync;
    logic [5:0]  count;

    // Input synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            mode_sync   <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            mode_sync   <= {mode_sync[0], mode_request};
        end
    end

    // Discard count in bench clocks: precise mode makes one output per two clocks
    logic [5:0] discard_clocks;
    assign discard_clocks = mode ? 6'(DISCARD_OUTPUTS) : 6'(2 * DISCARD_OUTPUTS);

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            pd    <= 1'b1;
            rst   <= 1'b1;
            mode  <= 1'b1;
            ready <= 1'b0;
        end else if (!enable_sync[1]) begin
            state <= OFF;
            count <= '0;
            pd    <= 1'b1;
            rst   <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state <= RESET;
                    count <= '0;
                    pd    <= 1'b0;
                    rst   <= 1'b1;
                    ready <= 1'b0;
                end

                RESET: begin
                    // mode moves one clock after rst rose, so the clock generator
                    // only ever sees it change inside reset
                    if (count == 6'd0)
                        mode <= mode_sync[1];
                    // a request that came after the first clock holds rst
                    // for another round instead of releasing the old mode
                    if (count == 6'(RESET_CLOCKS - 1)) begin
                        count <= '0;
                        if (mode_sync[1] == mode) begin
                            state <= DISCARD;
                            rst   <= 1'b0;
                        end
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                DISCARD: begin
                    if (mode_sync[1] != mode) begin
                        state <= RESET;
                        count <= '0;
                        rst   <= 1'b1;
                    end else if (count == discard_clocks - 6'd1) begin
                        state <= RUN;
                        count <= '0;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                RUN: begin
                    if (mode_sync[1] != mode) begin
                        state <= RESET;
                        count <= '0;
                        rst   <= 1'b1;
                        ready <= 1'b0;
                    end
                end

                default: begin
                    state <= OFF;
                    pd    <= 1'b1;
                    rst   <= 1'b1;
                    ready <= 1'b0;
                end
            endcase
        end
    end

endmodule
