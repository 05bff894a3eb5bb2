// ----------------------------------------------------------------------------
// isoclocksigma_model_standin.sv    stand-in for the modulator model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module isoclocksigma_model (
    input  logic clk,
    input  logic mode,
    input  logic pd,
    input  logic rst,
    output logic dout,
    output logic dclk
);

    real  x1, x2, v;
    logic fast, phase;

    // The clock generator takes mode only while rst is high
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            dclk  <= 1'b0;
            phase <= 1'b0;
        end else begin
            if (rst)
                fast <= mode;
            phase <= ~phase;
            if (fast || phase) begin
                v     = x2 >= 0.0 ? 1.0 : -1.0;
                dout <= v > 0.0;
                dclk <= 1'b1;
                if (rst) begin
                    x1 = 0.0;
                    x2 = 0.0;
                end else begin
                    x2 = x2 + 0.5 * x1 - 0.25 * v;
                    x1 = x1 + 0.25 * (0.25 - v);
                end
            end
        end
    end

    always @(negedge clk)
        dclk <= 1'b0;

    initial begin
        x1   = 0.0;
        x2   = 0.0;
        fast = 1'b1;
        dout = 1'b0;
        dclk = 1'b0;
    end

endmodule
