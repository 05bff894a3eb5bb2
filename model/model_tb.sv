// ----------------------------------------------------------------------------
// model_tb.sv    drives the model from power-down to a count of outputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic mode, pd, rst;
    logic dout, dclk;
    integer mode_arg, outputs;

    isoclocksigma_model dut (.clk(clk), .mode(mode), .pd(pd), .rst(rst), .dout(dout), .dclk(dclk));

    // 12.8 MHz bench clock
    always #39.0625 clk = ~clk;

    initial begin
        if (!$value$plusargs("mode=%d", mode_arg)) mode_arg = 1;
        if (!$value$plusargs("outputs=%d", outputs)) outputs = 1024;
        mode = mode_arg[0];
        pd   = 1'b1;
        rst  = 1'b1;

        repeat (2) @(posedge clk);
        pd <= 1'b0;
        repeat (4) @(posedge clk);
        rst <= 1'b0;
        repeat (outputs + 1) @(posedge dclk);
        $display("model_tb: finished after %0d outputs", outputs);
        $finish;
    end

endmodule
