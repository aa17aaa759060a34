`timescale 1ns / 1ps

module seq_tb;

    // documented wake-up timing: rising clock edges after pd falls
    parameter int DEEP_EDGE = 10;
    parameter int PARTIAL_EDGE = 18;
    parameter int SEED = 7;
    parameter int RANDOM_RUNS = 300;

    localparam time PERIOD = 40;
    localparam int IDLE_CLOCKS = PARTIAL_EDGE + 6;

    logic clk;
    logic pd;
    logic fast;
    logic partial;

    seq dut (.clk(clk), .pd(pd), .fast(fast), .partial(partial));

    // clock that can be stopped at either level
    logic clock_running = 1'b0;

    initial begin
        clk = 1'bx;
        wait (clock_running);
        clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            if (clock_running)
                clk = !clk;
        end
    end

    // reference model
    int edges = 0;
    logic model_known = 1'b0;
    logic wake_ended = 1'b0;

    always @(posedge pd) begin
        edges = 0;
        model_known = 1'b1;
        wake_ended = 1'b0;
    end

    always @(posedge clk)
        if (pd === 1'b0 && edges < PARTIAL_EDGE)
            edges++;

    function automatic logic expected_fast();
        return pd || edges < DEEP_EDGE;
    endfunction

    function automatic logic expected_partial();
        return pd || edges < PARTIAL_EDGE;
    endfunction

    // checks
    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;
    logic pd_applied = 1'b0;
    string step = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %t, %s: %s (clock edges since pd fell %0d)", $realtime, step, what, edges);
    endtask

    task automatic sample();
        if (pd_applied) begin
            if ($isunknown(fast))
                unknown_outputs++;
            if ($isunknown(partial))
                unknown_outputs++;
        end
        if (model_known) begin
            checks += 2;
            if (fast !== expected_fast())
                fail($sformatf("fast is %b, expected %b", fast, expected_fast()));
            if (partial !== expected_partial())
                fail($sformatf("partial is %b, expected %b", partial, expected_partial()));
        end
    endtask

    // samples are taken half a nanosecond after each event, because pd changes only on
    // whole nanoseconds and a sample in the same time step would race it
    always @(posedge clk) begin
        #0.5 sample();
        if (model_known && !pd && edges >= PARTIAL_EDGE)
            wake_ended = 1'b1;
    end

    always @(negedge clk)
        #0.5 sample();

    always @(pd)
        #0.5 sample();

    // the clock must stay gated off while pd is high and once the wake-up has ended
    always @(posedge dut.gated_clk)
        if (model_known && clock_running) begin
            checks++;
            if (pd !== 1'b0)
                fail("gated clock runs while pd is high");
            else if (wake_ended)
                fail("gated clock runs after the wake-up has ended");
        end

    // stimulus helpers
    task automatic at_phase(input int phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic pulse(input string name, input int phase, input int width, input int after);
        step = name;
        at_phase(phase);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
        clocks(after);
    endtask

    task automatic hold(input string name, input int phase, input int high, input int fall, input int after);
        step = name;
        at_phase(phase);
        pd = 1'b1;
        clocks(high);
        #(fall);
        pd = 1'b0;
        clocks(after);
    endtask

    task automatic stopped_clock(input string name, input logic level);
        step = name;
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #3 clock_running = 1'b0;
        #50 pd = 1'b1;
        #50 sample();
        #100 pd = 1'b0;
        #100 sample();
        clock_running = 1'b1;
        clocks(IDLE_CLOCKS);
    endtask

    int seed = SEED;

    function automatic int pick(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset from an unknown state, with no clock
        pd = 1'bx;
        #5 pd = 1'b1;
        pd_applied = 1'b1;
        #1 sample();
        #44 clock_running = 1'b1;
        clocks(3);

        // wake-up and idle
        step = "first wake-up";
        at_phase(10);
        pd = 1'b0;
        clocks(IDLE_CLOCKS);
        hold("wake-up with pd falling while the clock is low", 7, 3, 25, IDLE_CLOCKS);
        hold("wake-up with pd falling while the clock is high", 30, 1, 12, IDLE_CLOCKS);

        // pd with the clock stopped
        stopped_clock("clock stopped low", 1'b0);
        stopped_clock("clock stopped high", 1'b1);

        // pd pulses shorter than a clock, from the idle state
        pulse("short pd pulse at phase 3 ns", 3, 2, IDLE_CLOCKS);
        pulse("short pd pulse at phase 12 ns", 12, 7, IDLE_CLOCKS);
        pulse("short pd pulse at phase 22 ns", 22, 15, IDLE_CLOCKS);
        pulse("short pd pulse at phase 33 ns", 33, 30, IDLE_CLOCKS);
        pulse("short pd pulse at phase 38 ns", 38, 1, IDLE_CLOCKS);

        // pd during the deep step
        pulse("wake-up", 10, 5, DEEP_EDGE / 2);
        pulse("short pd pulse during the deep step", 14, 5, IDLE_CLOCKS);
        pulse("wake-up", 10, 5, DEEP_EDGE - 2);
        pulse("pd pulse before the last deep edge", 2, 4, IDLE_CLOCKS);
        pulse("wake-up", 10, 5, DEEP_EDGE / 2);
        hold("pd for two clocks during the deep step", 12, 2, 17, IDLE_CLOCKS);

        // pd during the partial step
        pulse("wake-up", 10, 5, (DEEP_EDGE + PARTIAL_EDGE) / 2);
        pulse("short pd pulse during the partial step", 27, 9, IDLE_CLOCKS);
        pulse("wake-up", 10, 5, PARTIAL_EDGE - 2);
        pulse("pd pulse before the last partial edge", 2, 4, IDLE_CLOCKS);
        pulse("wake-up", 10, 5, PARTIAL_EDGE - 3);
        hold("pd for four clocks during the partial step", 30, 4, 5, IDLE_CLOCKS);

        // random pd, clear of the rising clock edges
        step = "random pd";
        repeat (RANDOM_RUNS) begin
            clocks(pick(1, PARTIAL_EDGE + 4));
            #(pick(2, 30));
            pd = 1'b1;
            if (pick(0, 1))
                #(pick(1, 7));
            else begin
                clocks(pick(1, 4));
                #(pick(2, 37));
            end
            pd = 1'b0;
        end
        clocks(IDLE_CLOCKS);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of bench");
        $finish(0);
    end

endmodule
