* ------------------------------------------------------------------------------
* sizing_small.spice   known sizes for the netlist parser
* ------------------------------------------------------------------------------

.subckt small vdd vss in out bias

* amplifier
Xload  out  out  vdd vdd sg13_lv_pmos w=8u l=5u ng=2    ; diode load
Xin    out  in   vss vss sg13_lv_nmos
* a comment between a line and its continuation
+      w=0.5u l=130n                                    $ ng left at its default
Xcas   out  bias vdd vdd sg13_hv_pmos w=4u l=1u ng=2 m=2

* not transistors
Xcap   out  vss  cap_cmim w=10u l=10u
Xamp   vdd  vss  in out bias vss ota
R1     out  vss  1k

.ends small

.subckt other a b
Xother a    b    a   a   sg13_lv_nmos w=1u l=1u
.ends other
