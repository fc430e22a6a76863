// ----------------------------------------------------------------------------
// phases.sv   settle counter and test decode
// ----------------------------------------------------------------------------
// The non-overlap generator of the phases block (ph1, ph1d, ph2, ph2d) is not
// described here. Its timing comes from a chain of kit delay and gate cells,
// so it stays as hand-placed sg13g2_stdcell instances in the block netlist
// and must be kept out of synthesis and resizing.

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

    localparam int WIDTH = $clog2(FAST_CYCLES + 1);

    logic             reset_b;
    logic             run;
    logic [WIDTH-1:0] count;
    logic [3:0]       select;

    assign reset_b = en & ready;

    // release
    // ready rises at any time, so the release is taken on a falling edge and
    // no rising edge can meet the counter's recovery window.
    always_ff @(negedge clk_g or negedge reset_b) begin
        if (!reset_b) run <= 1'b0;
        else          run <= 1'b1;
    end

    // settle counter
    always_ff @(posedge clk_g or negedge run) begin
        if (!run)                            count <= '0;
        else if (count < WIDTH'(FAST_CYCLES)) count <= count + 1'b1;
    end

    assign fast = run && (count < WIDTH'(FAST_CYCLES));

    // test decode
    always_comb begin
        select = '0;
        if (test_en && en) select[{test_sel1, test_sel0}] = 1'b1;
    end

    assign {sel4, sel3, sel2, sel1} = select;

endmodule
