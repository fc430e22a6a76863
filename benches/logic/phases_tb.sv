// ----------------------------------------------------------------------------
// phases_tb.sv   self-checking testbench of the settle counter and decode
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module phases_tb;

    localparam int  FAST_CYCLES = 15;
    localparam real PERIOD      = 1000.0;
    localparam int  SEED        = 20261225;

    // Inputs settle at 1 ns, so the reset is an edge that the RTL sees.
    logic clk_g = 1'b0;
    logic en, ready, test_en, test_sel0, test_sel1;
    logic fast, sel1, sel2, sel3, sel4;

    phases dut (.*);

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Behaviour as the analog blocks rely on it: fast is high from the first
    // falling clock edge with en and ready both high, for exactly FAST_CYCLES
    // rising edges, and drops at once when en or ready falls. One select
    // line follows the test inputs while test_en and en are high.

    bit  released = 1'b0;
    int  edges    = 0;

    always @(negedge clk_g)
        if (en && ready) released = 1'b1;

    always @(posedge clk_g)
        if (released && edges < FAST_CYCLES) edges = edges + 1;

    always @(en or ready)
        if (!(en && ready)) begin
            released = 1'b0;
            edges    = 0;
        end

    function automatic logic [4:0] expected();
        logic [3:0] select = '0;
        if (test_en && en) select[{test_sel1, test_sel0}] = 1'b1;
        return {released && edges < FAST_CYCLES, select[3:0]};
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;
    int fast_run = 0;

    task automatic check(input string where);
        logic [4:0] want = expected();
        logic [4:0] got  = {fast, sel4, sel3, sel2, sel1};
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("miss at %0t (%s): fast sel4..1 = %b, model %b",
                         $time, where, got, want);
        end
    endtask

    // sampled a quarter period after each clock edge
    always @(clk_g) begin
        #(PERIOD / 4);
        check("clock");
    end

    // length of each fast pulse in rising edges, counted on the DUT
    int  pulse_edges = 0;
    bit  in_pulse    = 1'b0;

    always @(posedge clk_g) if (fast) pulse_edges++;

    always @(fast)
        if (fast === 1'b1) begin
            pulse_edges = 0;
            in_pulse    = 1'b1;
        end else if (in_pulse) begin
            in_pulse = 1'b0;
            if (en && ready) begin
                fast_run++;
                if (pulse_edges != FAST_CYCLES) begin
                    failures++;
                    $display("miss at %0t: fast held %0d rising edges, not %0d",
                             $time, pulse_edges, FAST_CYCLES);
                end
            end
        end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // The enable block gates clk_g low while en is low, so the clock here
    // stops low whenever en is low, as on the chip.

    bit clock_on = 1'b0;

    initial forever begin
        #(PERIOD / 2);
        if (clock_on && en) clk_g = 1'b1;
        #(PERIOD / 2);
        clk_g = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Asynchronous inputs move at random offsets that never fall on a clock
    // edge, because a zero-delay model and the RTL may order such a race
    // differently.

    int seed = SEED;

    task automatic wait_offset();
        int offset = 10 + ($unsigned($random(seed)) % 480);
        #(offset * 1.0);
        if ($unsigned($random(seed)) % 2) #(PERIOD / 2);
    endtask

    task automatic cycles(input int count);
        repeat (count) #(PERIOD);
    endtask

    task automatic async_check(input string where);
        #1;
        check(where);
    endtask

    task automatic set_test(input logic enable, input logic [1:0] select);
        {test_en, test_sel1, test_sel0} = {enable, select};
        async_check("test inputs");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on: en low, clock gated
        #1 {en, ready, test_en, test_sel0, test_sel1} = '0;
        clock_on = 1'b1;
        cycles(3);
        async_check("power-on");

        // wake, then the supply of the switched rail comes up
        wait_offset();
        en = 1'b1;
        async_check("en rises");
        cycles(2);
        wait_offset();
        ready = 1'b1;
        async_check("ready rises");
        cycles(FAST_CYCLES + 5);

        // ready drops in the middle of a count
        wait_offset();
        ready = 1'b0;
        async_check("ready falls");
        cycles(2);
        wait_offset();
        ready = 1'b1;
        async_check("ready rises");
        cycles(7);
        wait_offset();
        ready = 1'b0;
        async_check("ready falls mid-count");
        wait_offset();
        ready = 1'b1;
        async_check("ready rises");
        cycles(FAST_CYCLES + 3);

        // power-down with the clock gated, then wake
        wait_offset();
        en = 1'b0;
        async_check("en falls");
        cycles(4);
        wait_offset();
        en = 1'b1;
        async_check("en rises");
        cycles(FAST_CYCLES + 3);

        // test decode, every select with en high and low
        for (int code = 0; code < 16; code++) begin
            wait_offset();
            set_test(code[2], code[1:0]);
            en = code[3];
            async_check("test decode");
            cycles(1);
        end
        en = 1'b1;
        set_test(1'b0, 2'b00);
        cycles(FAST_CYCLES + 3);

        // random sequences of every input
        for (int step = 0; step < 3000; step++) begin
            int choice = $unsigned($random(seed)) % 8;
            wait_offset();
            case (choice)
                0:       en = ~en;
                1, 2:    ready = ~ready;
                3:       test_en = ~test_en;
                4:       test_sel0 = ~test_sel0;
                5:       test_sel1 = ~test_sel1;
                default: cycles(1 + $unsigned($random(seed)) % (FAST_CYCLES + 4));
            endcase
            async_check("random");
            if (step % 500 == 499) begin
                en    = 1'b1;
                ready = 1'b1;
                async_check("full count");
                cycles(FAST_CYCLES + 3);
            end
        end

        if (fast_run < 8) begin
            failures++;
            $display("miss: only %0d whole fast pulses were seen", fast_run);
        end
        $display("checks = %0d", checks);
        $display("fast_pulses = %0d", fast_run);
        $display("failures = %0d", failures);
        $display("end of testbench");
        $finish;
    end

endmodule
