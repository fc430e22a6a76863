// ----------------------------------------------------------------------------
// phases_no_reset.sv   phase logic whose release flop has no reset
// ----------------------------------------------------------------------------
// Known-bad input of the logic testbenches: run powers up unknown and is
// never cleared, so fast stays unknown until the first falling clock edge.

module phases #(
    parameter int FAST_CYCLES = 15
) (
    input  logic clk_g,
    input  logic en,
    input  logic ready,
    input  logic test_en,
    input  logic test_sel0,
    input  logic test_sel1,
    output logic fast,
    output logic sel1,
    output logic sel2,
    output logic sel3,
    output logic sel4
);

    logic       run;
    logic [4:0] count;

    always_ff @(negedge clk_g) run <= en & ready;

    always_ff @(posedge clk_g)
        if (!run)                  count <= '0;
        else if (count < FAST_CYCLES) count <= count + 1'b1;

    assign fast = run && (count < FAST_CYCLES);
    assign {sel4, sel3, sel2, sel1} = '0;

endmodule
