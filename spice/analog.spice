* ------------------------------------------------------------------------------
* analog.spice   core, start-up and mirror with their bias route
* ------------------------------------------------------------------------------

.subckt analog vdd vss vref ph1 ph1d ph2 ph2d en en_b fast x fb gn d vbp
+       sel1 sel2 sel3 sel4 iout1 iout2 iout3 iout4 atest

* d and vbp run from the core to the mirror between vss shields. The layout
* (layout/analog.py) draws the route, so no estimated wire load is kept here.
Xcore    vdd vss vref ph1 ph1d ph2 ph2d en en_b fast x fb gn d vbp core
Xstartup vdd vss d gn vbp en en_b startup
Xmirror  vdd vss d vbp en en_b sel1 sel2 sel3 sel4 iout1 iout2 iout3 iout4 atest mirror

.ends analog
