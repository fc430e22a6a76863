// ----------------------------------------------------------------------------
// reset_tb.sv   unknown outputs of the phase logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 1000.0;

    // The flip-flops and inputs start unknown, as when the switched rail
    // comes up. Only the clock starts low, because the always-on enable block
    // holds it there. The inputs settle at 1 ns, so the reset is an edge that
    // the RTL's edge-triggered reset can see.
    logic clk_g = 1'b0;
    logic en, ready, test_en, test_sel0, test_sel1;
    logic fast, sel1, sel2, sel3, sel4;

    phases dut (.*);

    int unknowns = 0;
    int samples  = 0;

    // Icarus 13 gave $isunknown() of a concatenation as 1 with every bit
    // known, so each bit is compared on its own.
    function automatic bit known(input logic [4:0] outputs);
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    task automatic sample(input string where);
        samples++;
        if (!known({fast, sel1, sel2, sel3, sel4})) begin
            unknowns++;
            if (unknowns <= 20)
                $display("unknown at %0t (%s): fast sel1..4 = %b%b%b%b%b",
                         $time, where, fast, sel1, sel2, sel3, sel4);
        end
    endtask

    always #(PERIOD / 2) clk_g = en ? ~clk_g : 1'b0;

    always #(PERIOD / 8) if ($time > 2) sample("running");

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset held by en and ready low, then by ready alone
        #1 {en, ready, test_en, test_sel0, test_sel1} = '0;
        #1 sample("reset");
        #(3 * PERIOD);
        en = 1'b1;
        #1 sample("en high, ready low");
        test_en = 1'b1;
        test_sel1 = 1'b1;
        #(3 * PERIOD);

        // release and a whole count, test decode active
        ready = 1'b1;
        #(25 * PERIOD);

        // power-down and a second release
        en = 1'b0;
        ready = 1'b0;
        #(4 * PERIOD);
        en = 1'b1;
        #(2 * PERIOD + 130);
        ready = 1'b1;
        #(25 * PERIOD);

        if (samples < 400) begin
            unknowns++;
            $display("only %0d samples were taken", samples);
        end
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("end of testbench");
        $finish;
    end

endmodule
