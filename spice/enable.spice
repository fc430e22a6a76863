* ----------------------------------------------------------------------------
* enable.spice   always-on power-down decode and clock gate
* ----------------------------------------------------------------------------

.subckt enable vdd vss clk pd en en_b clk_g

* Thick-oxide gates throughout. These three gates stay powered in power-down,
* and the kit's thin-oxide cells of the same function leak 4 to 6 nA each
* at fast_hot, which alone would use most of the power-down budget.

* pd buffer to en_b
Xb1_p   pd_b    pd     vdd  vdd  sg13_hv_pmos w=0.6u l=0.45u ng=1 ; minimum L, twice the NMOS width
Xb1_n   pd_b    pd     vss  vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 ; small load on the pd pin
Xb2_p   en_b    pd_b   vdd  vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 ; drives the header and every pd device
Xb2_n   en_b    pd_b   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1   ; half the PMOS width, even edges

* pd inverter to en
Xi_p    en      pd     vdd  vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 ; drives the start-up and the phase logic
Xi_n    en      pd     vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1   ; half the PMOS width, even edges

* clock gate
* The clock drives the lower NMOS of the stack, so with en low it toggles
* only a node that has no path to vdd and the gate draws no supply charge.
Xg_pen  nand    en     vdd  vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 ; parallel pull-ups, half the inverter PMOS
Xg_pck  nand    clk    vdd  vdd  sg13_hv_pmos w=1u   l=0.45u ng=1   ; as Xg_pen
Xg_nen  nand    en     stk  vss  sg13_hv_nmos w=1u   l=0.45u ng=1 ; two in series, so 1 um each
Xg_nck  stk     clk    vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1   ; as Xg_nen
Xo_p    clk_g   nand   vdd  vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 ; a few ns edges into the phase logic
Xo_n    clk_g   nand   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1   ; half the PMOS width, even edges

.ends enable
