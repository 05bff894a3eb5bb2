// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv    unknown outputs of the sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 78.125;

    logic clk = 1'b0;
    logic rst_n, enable, mode_request;
    logic pd, rst, mode, ready;
    bit   running = 0;

    isoclocksigma_seq dut (
        .clk, .rst_n, .enable, .mode_request, .pd, .rst, .mode, .ready
    );

    always #(PERIOD / 2) if (running) clk = ~clk;

    // ========================================================================
    // Unknown outputs, each counted once a case
    // ========================================================================

    int       unknown_outputs = 0;
    bit [3:0] unknown_seen;
    string    case_name;

    string output_names[4] = '{"ready", "mode", "rst", "pd"};

    task automatic sample();
        logic [3:0] outputs = {pd, rst, mode, ready};
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i]) begin
                unknown_seen[i] = 1;
                unknown_outputs++;
                $display("%s: %s is %b at %t", case_name, output_names[i], outputs[i], $realtime);
            end
    endtask

    task automatic start_case(input string name);
        case_name    = name;
        unknown_seen = '0;
    endtask

    task automatic sampled_clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            sample();
        end
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // clock stopped, every input unknown: the reset alone sets the outputs
        start_case("power-on, clock stopped");
        #10;
        rst_n = 1'b0;
        #10;
        sample();

        // clock running while reset is held with unknown inputs
        start_case("reset held, clock running");
        running = 1;
        sampled_clocks(4);

        // released with enable low and mode_request still unknown
        start_case("released, enable low, mode_request unknown");
        enable = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        sampled_clocks(8);

        // wake-up and run in both modes
        start_case("wake-up, fast then precise");
        mode_request = 1'b1;
        sampled_clocks(2);
        enable = 1'b1;
        sampled_clocks(60);
        mode_request = 1'b0;
        sampled_clocks(80);

        // reset in RUN with the inputs unknown, released with enable low
        start_case("reset in RUN");
        enable       = 1'bx;
        mode_request = 1'bx;
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        sample();
        sampled_clocks(4);
        enable = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        sampled_clocks(8);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
