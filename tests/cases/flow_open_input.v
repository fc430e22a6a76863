// ----------------------------------------------------------------------------
// flow_open_input.v   routed netlist with a flip-flop reset left open
// ----------------------------------------------------------------------------
module small (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire \count[0] ;
 wire net1;
 wire net2;

 sg13g2_buf_1 input1 (.A(d),
    .X(net1));
 (* src = "small.sv:9.5" *)
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (
    .D(net1),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_tiehi \count[0]$_DFF_PN0__1  (.L_HI(net2));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_antennanp ANTENNA_1 (.A(d));
 sg13g2_buf_1 output2 (.A(\count[0] ),
    .X(q));
endmodule
