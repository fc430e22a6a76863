// ----------------------------------------------------------------------------
// flow_assign.v   routed netlist with a continuous assignment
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
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(net2),
    .D(net1),
    .Q(\count[0] ),
    .CLK(clk));
 assign net2 = d;
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_antennanp ANTENNA_1 (.A(d));
 sg13g2_buf_1 output2 (.A(\count[0] ),
    .X(q));
endmodule
