* ------------------------------------------------------------------------------
* ota.spice   two-stage Miller OTA with PMOS inputs
* ------------------------------------------------------------------------------

.subckt ota vdd vss inp inn out tail en_b

* tail and second-stage load, gate from the filtered diode node
Xtail   s    tail vdd vdd sg13_lv_pmos w=8u l=5u ng=2     ; diode copy, 1 uA, sets the slew rate
Xload2  out  tail vdd vdd sg13_lv_pmos w=8u l=5u ng=2     ; diode copy, 1 uA

* input pair
* The pair runs near gm/ID 12 with its bulk at vdd. Its gm divides the
* threshold mismatch of the mirror at the input, and moderate inversion
* lowers VDsat as much as VSG, so the drain headroom at 0 V common mode holds.
* The pair and the mirror load are drawn as two halves each, common centroid.
Xin_n   a    inn  s   vdd sg13_lv_pmos w=7u l=10u ng=1    ; 70 um2 for matching, 0.5 uA
Xin_p   b    inp  s   vdd sg13_lv_pmos w=7u l=10u ng=1    ; as Xin_n

* mirror load
* L is the longest of the gm/ID tables. The width buys area for matching and
* keeps VGS, which is also the drain voltage of Xmir_b, near 0.16 V at fast_hot.
Xmir_a  a    a    vss vss sg13_lv_nmos w=6u l=10u ng=1    ; gm/ID near 19, 60 um2 for matching
Xmir_b  b    a    vss vss sg13_lv_nmos w=6u l=10u ng=1    ; as Xmir_a

* second stage
* Xgain2 sits at 0.6 V against 0.23 V on the mirror, and the kit device draws
* more current at the higher drain voltage. It is drawn 25% narrower than
* twice the mirror, so b sits at a and the systematic offset stays near zero.
Xgain2  out  b    vss vss sg13_lv_nmos w=9u l=10u ng=1    ; 1 uA at the VGS of the mirror

* compensation
* rppd rather than rhigh, because the 2:1 corner spread of rhigh runs against
* that of 1/gm and left a right-half-plane zero at fast_hot.
Xcc     b    cz   cap_cmim w=71u l=71u                    ; 7.6 pF, loop crossover near 120 kHz with the stronger pair
Xrz     cz   out  vss rppd w=0.5u l=150u b=0              ; 77 kOhm, at least 1/gm of the second stage at every corner

* power-down
Xoff_b  b    en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; second stage off, thick oxide because a thin one leaks 4 nA into b at fast_hot

.ends ota
