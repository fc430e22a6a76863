* ------------------------------------------------------------------------------
* ota.spice   two-stage Miller OTA with PMOS inputs
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn out tail en_b

* tail and second-stage load, gate from the filtered diode node
Xtail   s    tail vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; diode copy, 1 uA, sets the slew rate
Xload2  out  tail vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; diode copy, 1 uA

* input pair
* Bulk at vdd and strong inversion raise VSG, which buys drain headroom at
* 0 V common mode and more tail current for the same loop bandwidth.
Xin_n   a    inn  s   vdd sg13_lv_pmos w=1u l=10u ng=1  ; gm/ID near 6 at 0.5 uA
Xin_p   b    inp  s   vdd sg13_lv_pmos w=1u l=10u ng=1        ; matched to Xin_n

* mirror load
Xmir_a  a    a    vss vss sg13_lv_nmos w=2u l=4u ng=1   ; 0.5 uA, long for gain
Xmir_b  b    a    vss vss sg13_lv_nmos w=2u l=4u ng=1         ; matched to Xmir_a

* second stage
Xgain2  out  b    vss vss sg13_lv_nmos w=4u l=4u ng=1   ; load density at 1 uA, no systematic offset

* compensation
Xcc     b    cz   cap_cmim w=48.3u l=48.3u              ; 3.5 pF, loop crossover near 100 kHz
Xrz     cz   out  vss rhigh w=0.5u l=18u b=0           ; near 1/gm of the second stage, cancels the zero

* power-down
Xoff_b  b    en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; second stage off, no floating gate

.ends ota
