// ----------------------------------------------------------------------------
// sequencer_tb.sv    self-checking bench of the sequencer and model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD       = 78.125;
    localparam int  WAKE_CLOCKS  = 3;      // two synchroniser stages and the clock out of OFF
    localparam int  RESET_CLOCKS = 16;
    localparam int  OUTPUTS      = 16;
    localparam int  RANDOM_STEPS = 300;
    localparam int  MAX_CLOCKS   = 40000;

    logic clk          = 1'b0;
    logic rst_n;
    logic enable       = 1'b0;
    logic mode_request = 1'b1;
    logic pd, rst, mode, ready;
    logic dout, dclk;

    isoclocksigma_seq dut (
        .clk, .rst_n, .enable, .mode_request, .pd, .rst, .mode, .ready
    );

    isoclocksigma_model model (
        .clk, .mode, .pd, .rst, .dout, .dclk
    );

    always #(PERIOD / 2) clk = ~clk;

    // ========================================================================
    // Bookkeeping
    // ========================================================================

    int         failures = 0;
    int         cycle    = 0;
    bit         armed    = 0;
    logic [2:0] enable_seen  = '0;
    logic [2:0] request_seen = '0;

    int  rst_rise_clock   = 0;
    int  rst_fall_clock   = 0;
    int  pd_fall_clock    = 0;
    int  mode_clock       = 0;
    int  ready_rise_clock = 0;
    int  ready_fall_clock = 0;
    int  reset_clocks, window_clocks, window_outputs;
    real rst_fall_time, ready_rise_time;
    bit  window_open = 0;
    real dclk_times[$];
    int  ready_rises[2] = '{0, 0};
    logic rst_before, pd_before;
    bit   mode_moved;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %t, clock %0d: %s", $realtime, cycle, message);
    endfunction

    function automatic int max3(input int a, input int b, input int c);
        return a > b ? (a > c ? a : c) : (b > c ? b : c);
    endfunction

    function automatic int outputs_of(input logic fast);
        return fast ? OUTPUTS : 2 * OUTPUTS;
    endfunction

    // Inputs as the sequencer sampled them at the last three clocks
    always @(posedge clk) begin
        cycle++;
        enable_seen  = {enable_seen[1:0], enable};
        request_seen = {request_seen[1:0], mode_request};
        if (cycle > MAX_CLOCKS)
            $fatal(1, "sequencer_tb: no end after %0d clocks", MAX_CLOCKS);
    end

    // ========================================================================
    // Monitors over the whole run
    // ========================================================================

    // Levels, settled half a clock after each edge
    always @(negedge clk) if (armed) begin
        if (^{pd, rst, mode, ready} === 1'bx)
            fail("unknown sequencer output");
        if (ready && (rst || pd))
            fail("ready while rst or pd is high");
        if (pd && !rst)
            fail("rst low while powered down");
        if (enable_seen == 3'b000 && !(pd && rst && !ready))
            fail("not powered down three clocks after enable fell");
        if (enable_seen == 3'b111 && pd)
            fail("still powered down three clocks after enable rose");
        if (enable_seen == 3'b111 && request_seen == {3{~mode}} && !(rst && !ready))
            fail("rst low with a mode request pending for three clocks");
        if (mode_moved && !rst)
            fail("rst fell on the clock that mode moved");
        mode_moved = 0;
        rst_before = rst;
        pd_before  = pd;
    end

    // The clock generator's multiplexer must only see mode move well inside
    // reset, so every event on mode is checked, not just the clock samples.
    always @(mode) if (armed) begin
        if (rst_before !== 1'b1)
            fail("mode moved without rst high for a clock before");
        mode_moved = 1;
        mode_clock = cycle;
    end

    // Reset length and discard window
    always @(posedge rst) if (armed) begin
        rst_rise_clock = cycle;
        window_open    = 0;
    end

    always @(negedge pd) if (armed)
        pd_fall_clock = cycle;

    always @(posedge pd) if (armed)
        window_open = 0;

    always @(negedge rst) if (armed) begin
        reset_clocks = cycle - max3(rst_rise_clock, pd_fall_clock, mode_clock - 1);
        if (reset_clocks != RESET_CLOCKS)
            fail($sformatf("rst held for %0d clocks after power-up, restart or mode change", reset_clocks));
        rst_fall_clock = cycle;
        rst_fall_time  = $realtime;
        window_open    = 1;
    end

    always @(negedge ready) if (armed)
        ready_fall_clock = cycle;

    // dclk and dout of the model
    always @(posedge dclk) begin
        dclk_times.push_back($realtime);
        if (dclk_times.size() > 4 * OUTPUTS)
            void'(dclk_times.pop_front());
        if (armed && pd_before && pd)
            fail("dclk while powered down");
        if (armed && ready && dout !== 1'b0 && dout !== 1'b1)
            fail("dout unknown at the rise of dclk");
    end

    always @(posedge ready) if (armed) begin
        ready_rise_clock = cycle;
        ready_rise_time  = $realtime;
        window_clocks    = cycle - rst_fall_clock;
        if (!window_open)
            fail("ready rose without a fall of rst since the last restart");
        if (mode !== request_seen[2])
            fail("ready rose in a mode other than the one requested");
        if (window_clocks != outputs_of(mode))
            fail($sformatf("ready rose %0d clocks after rst fell in %s mode",
                           window_clocks, mode ? "fast" : "precise"));
        if (mode === 1'b0 || mode === 1'b1)
            ready_rises[mode]++;

        // a dclk of the same instant lands first
        #1;
        window_outputs = 0;
        foreach (dclk_times[i])
            if (dclk_times[i] > rst_fall_time && dclk_times[i] <= ready_rise_time)
                window_outputs++;
        if (window_outputs != OUTPUTS)
            fail($sformatf("%0d modulator outputs between the fall of rst and ready", window_outputs));
    end

    // ========================================================================
    // Stimulus helpers
    // ========================================================================

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // waits for a rise of ready after the call
    task automatic await_ready(input int limit, output bit seen);
        int start  = cycle;
        int waited = 0;
        seen = 0;
        while (!seen && waited < limit) begin
            @(negedge clk);
            waited++;
            seen = ready === 1'b1 && ready_rise_clock > start;
        end
    endtask

    localparam int OFF = 0, RESET = 1, DISCARD = 2, RUN = 3;

    function automatic int state_of();
        if (pd)
            return OFF;
        if (rst)
            return RESET;
        if (!ready)
            return DISCARD;
        return RUN;
    endfunction

    function automatic string state_name();
        case (state_of())
            OFF:     return "OFF";
            RESET:   return "RESET";
            DISCARD: return "DISCARD";
            default: return "RUN";
        endcase
    endfunction

    task automatic expect_state(input string wanted, input string test);
        if (state_name() != wanted)
            fail($sformatf("%s: in %s, not %s", test, state_name(), wanted));
    endtask

    task automatic hold_run(input int count, input string test);
        repeat (count) begin
            @(negedge clk);
            if (ready !== 1'b1) begin
                fail($sformatf("%s: ready fell with steady inputs", test));
                return;
            end
        end
    endtask

    // enable rises from OFF
    task automatic wake(input logic fast);
        string test = $sformatf("wake-up in %s mode", fast ? "fast" : "precise");
        int    start;
        bit    seen;

        expect_state("OFF", test);
        mode_request = fast;
        clocks(4);
        enable = 1'b1;
        start  = cycle;
        await_ready(WAKE_CLOCKS + RESET_CLOCKS + outputs_of(fast) + 8, seen);
        if (!seen) begin
            fail($sformatf("%s: no ready", test));
            return;
        end
        if (pd_fall_clock - start != WAKE_CLOCKS)
            fail($sformatf("%s: pd fell %0d clocks after enable", test, pd_fall_clock - start));
        if (ready_rise_clock - start != WAKE_CLOCKS + RESET_CLOCKS + outputs_of(fast))
            fail($sformatf("%s: ready %0d clocks after enable", test, ready_rise_clock - start));
        if (mode !== fast)
            fail($sformatf("%s: mode %b", test, mode));
        hold_run(40, test);
    endtask

    // mode_request changes in RUN or DISCARD and the sequence restarts
    task automatic change_mode(input logic fast, input string where);
        string test = $sformatf("mode request in %s", where);
        int    start;
        bit    seen;

        expect_state(where, test);
        mode_request = fast;
        start        = cycle;
        await_ready(WAKE_CLOCKS + RESET_CLOCKS + outputs_of(fast) + 8, seen);
        if (!seen) begin
            fail($sformatf("%s: no ready", test));
            return;
        end
        if (rst_rise_clock - start != WAKE_CLOCKS)
            fail($sformatf("%s: rst rose %0d clocks after the request", test, rst_rise_clock - start));
        if (where == "RUN" && ready_fall_clock != rst_rise_clock)
            fail($sformatf("%s: ready fell at clock %0d, rst rose at %0d", test, ready_fall_clock, rst_rise_clock));
        if (ready_rise_clock - start != WAKE_CLOCKS + RESET_CLOCKS + outputs_of(fast))
            fail($sformatf("%s: ready %0d clocks after the request", test, ready_rise_clock - start));
        if (mode !== fast)
            fail($sformatf("%s: mode %b", test, mode));
        hold_run(40, test);
    endtask

    // enable falls in the given state
    task automatic drop_enable(input string where);
        string test = $sformatf("enable dropped in %s", where);

        expect_state(where, test);
        enable = 1'b0;
        clocks(WAKE_CLOCKS);
        if (!(pd === 1'b1 && rst === 1'b1 && ready === 1'b0))
            fail($sformatf("%s: pd %b, rst %b, ready %b", test, pd, rst, ready));
        clocks(8);
        expect_state("OFF", test);
    endtask

    // waits until the outputs show the state
    task automatic reach(input string where);
        int waited = 0;
        while (state_name() != where && waited < 100) begin
            @(negedge clk);
            waited++;
        end
        if (state_name() != where)
            fail($sformatf("%s never reached", where));
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    int         seed = 7;
    int         step, choice;
    int         rises_before[2];
    int         drops[4]    = '{0, 0, 0, 0};
    int         requests[4] = '{0, 0, 0, 0};
    bit         seen;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-on reset
        rst_n = 1'b0;
        clocks(4);
        rst_n = 1'b1;
        clocks(2);
        rst_before = rst;
        pd_before  = pd;
        armed      = 1;
        expect_state("OFF", "power-on reset");

        // wake-up, mode requests and drops in RUN
        wake(1'b1);
        change_mode(1'b0, "RUN");
        drop_enable("RUN");
        wake(1'b0);
        change_mode(1'b1, "RUN");
        drop_enable("RUN");

        // mode request in DISCARD, both ways
        enable = 1'b1;
        reach("DISCARD");
        clocks(5);
        change_mode(1'b0, "DISCARD");
        enable = 1'b0;
        clocks(6);
        enable = 1'b1;
        reach("DISCARD");
        clocks(5);
        change_mode(1'b1, "DISCARD");

        // a request that reverses inside reset holds rst for another round
        mode_request = 1'b0;
        reach("RESET");
        clocks(6);
        mode_request = 1'b1;
        await_ready(2 * (WAKE_CLOCKS + RESET_CLOCKS) + 3 * OUTPUTS + 8, seen);
        if (!seen || mode !== 1'b1)
            fail("mode request reversed in RESET: no ready in fast mode");

        // enable dropped in DISCARD, RESET and OFF
        mode_request = 1'b0;
        reach("DISCARD");
        clocks(10);
        drop_enable("DISCARD");
        enable = 1'b1;
        reach("RESET");
        clocks(8);
        drop_enable("RESET");
        enable = 1'b1;
        clocks(2);
        drop_enable("OFF");

        // random phase with a fixed seed
        rises_before[0] = ready_rises[0];
        rises_before[1] = ready_rises[1];
        for (step = 0; step < RANDOM_STEPS; step++) begin
            clocks(1 + {$random(seed)} % 70);
            choice = {$random(seed)} % 10;
            if (choice < 6) begin
                requests[state_of()]++;
                mode_request = ~mode_request;
            end else begin
                if (enable)
                    drops[state_of()]++;
                enable = ~enable;
            end
        end
        $display("random phase: mode requests in OFF, RESET, DISCARD, RUN: %0d %0d %0d %0d",
                 requests[OFF], requests[RESET], requests[DISCARD], requests[RUN]);
        $display("random phase: enable drops in OFF, RESET, DISCARD, RUN: %0d %0d %0d %0d",
                 drops[OFF], drops[RESET], drops[DISCARD], drops[RUN]);
        $display("random phase: ready rose %0d times in precise mode and %0d in fast mode",
                 ready_rises[0] - rises_before[0], ready_rises[1] - rises_before[1]);
        if (requests[RUN] == 0 || requests[DISCARD] == 0 || drops[RUN] == 0 || drops[DISCARD] == 0 ||
            drops[RESET] == 0 || ready_rises[0] - rises_before[0] < 3 || ready_rises[1] - rises_before[1] < 3)
            fail("random phase missed a mode request or drop in some state");

        // last wake-up, precise
        enable = 1'b0;
        clocks(6);
        wake(1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
