// ----------------------------------------------------------------------------
// flow_garbled.v   routed netlist cut off inside an instance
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
