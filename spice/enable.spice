* ----------------------------------------------------------------------------
* enable.spice   always-on power-down decode and clock gate
* ----------------------------------------------------------------------------

.subckt enable vdd vss clk pd en en_b clk_g

xbuf       en_b      pd                     vdd vss sg13g2_buf_1
xinv       en        pd                     vdd vss sg13g2_inv_1

* The clock goes to B, the NMOS next to vss, so with en low it toggles only a
* node that has no path to vdd and the gated clock draws no supply charge.
xgate      clk_g     en        clk          vdd vss sg13g2_and2_1

.ends enable
