* ------------------------------------------------------------------------------
* sizing_garbled.spice   one broken transistor line in each subcircuit
* ------------------------------------------------------------------------------

.subckt no_length a b
Xm a b 0 0 sg13_lv_nmos w=1u ng=1
.ends no_length

.subckt bad_value a b
Xm a b 0 0 sg13_lv_nmos w=1x l=1u
.ends bad_value

.subckt three_nodes a b
Xm a b 0 sg13_lv_nmos w=1u l=1u
.ends three_nodes

.subckt split_parameter a b
Xm a b 0 0 sg13_lv_nmos w = 1u l=1u
.ends split_parameter

.subckt half_finger a b
Xm a b 0 0 sg13_lv_nmos w=1u l=1u ng=1.5
.ends half_finger

.subckt empty_value a b
Xm a b 0 0 sg13_lv_nmos w= l=1u
.ends empty_value
