* ------------------------------------------------------------------------------
* flow_small.spice   expected conversion of flow_small.v
* ------------------------------------------------------------------------------

.subckt small vdd vss d clk q
xinput1               net1 d vdd vss sg13g2_buf_1
xcount_0___dff_pn0_   count_0_ clk net1 net2 vdd vss sg13g2_dfrbpq_1
xcount_0___dff_pn0__1 net2 vdd vss sg13g2_tiehi
xclkload0             open_clkload0_y clk vdd vss sg13g2_inv_1
xantenna_1            d vdd vss sg13g2_antennanp
xoutput2              q count_0_ vdd vss sg13g2_buf_1
.ends small
