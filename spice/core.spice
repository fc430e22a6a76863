* ------------------------------------------------------------------------------
* core.spice   switched-capacitor reference core with OTA and filter
* ------------------------------------------------------------------------------

.subckt core vdd vss vref ph1 ph1d ph2 ph2d en en_b fast x fb gn d vbp

* This block and the OTA are drawn in layout/core.py, and every bench
* simulates them extracted, so no estimated wire loads are kept here.

* switched capacitor
* The bottom-plate switches take the early phases, so the late top-plate
* switches open onto a floating plate and their injection is not sampled.
Xs_ref  vref   ph1d top  vss sg13_lv_nmos w=2u   l=0.13u ng=1 ; vref overdrive is small at slow_cold
Xs_top  top    ph2d vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; half of Xs_ref, its source sits at vss with full overdrive
Xs_bot  bot    ph1  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; bottom plate near 0 V
Xs_x    bot    ph2  x    vss sg13_lv_nmos w=1u   l=0.13u ng=1   ; as wide as Xs_top, so the plate stays above -0.3 V while ph2d closes
Xcsw    top    bot  cap_cmim w=36.5u l=36.5u                  ; C = 2.0 pF drawn

* virtual ground
Xcx1    x      vss  cap_cmim w=70u l=70u                      ; Cx 14.7 pF in two plates
Xcx2    x      vss  cap_cmim w=70u l=70u                      ; second plate of Cx

* amplifier and follower
Xamp    vdd vss vss fb gn tail en_b ota
Xfollow d      gn   x    vss sg13_hv_nmos w=10u l=1u ng=2     ; thick oxide keeps gn near 0.6 V, gm/ID near 25

* diode filter
* The cascoded diode sits in the mirror's source array at the far end of d.
Xcd1    d      vdd  cap_cmim w=68u l=68u                      ; Cd 13.9 pF, diode pole near 110 kHz
Xcd2    d      vdd  cap_cmim w=68u l=68u                      ; second plate of Cd

* OTA tail filter
Xrt     d      tail vss rppd w=0.5u l=26u b=0                 ; 13.5 kOhm
Xct     tail   vdd  cap_cmim w=20u l=20u                      ; 0.6 pF, pole near 20 MHz

* two RC sections to vbp
* The second capacitor (Xc2) sits in the mirror, at the far end of vbp.
* Small capacitors with long resistors, because every farad here also hangs on
* d through 1/gm of the diode and slows its settling. The gate current of the
* mirror sources returns to d through both resistors and lifts vbp above d;
* at 214 kOhm each, the clock ripple of the outputs stays under half of its
* 2% limit.
Xr1     d      f1   vss rppd w=0.5u l=420u b=0                ; 214 kOhm, 250 pA at fast_hot drops 0.11 mV over both
Xc1     f1     vdd  cap_cmim w=36.5u l=36.5u                  ; 2 pF, pole near 370 kHz
Xr2     f1     vbp  vss rppd w=0.5u l=420u b=0                ; as Xr1

* fast-settle paths across the resistors
* Each 77 kOhm path lies across a 214 kOhm resistor, so vbp follows the mean
* of d nearly four times faster while fast is high but never takes a sample
* of its ripple.
* The complementary switch halves cancel most of their own charge. No
* shorted dummies are used, because the kit's device model with drain tied
* to source stops the transient simulator at every fast edge.
Xfinv_p fast_b fast vdd  vdd sg13_hv_pmos w=0.6u l=0.45u ng=1  ; thick oxide, off leakage in power-down
Xfinv_n fast_b fast vss  vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; half the PMOS width
Xf1_p   d      fast_b m1 vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; 18 kOhm at slow_cold, small against 77 kOhm
Xf1_n   d      fast   m1 vss sg13_lv_nmos w=2u l=0.13u ng=1   ; same width as the PMOS half, so their charges cancel
Xrf1    m1     f1   vss rppd w=0.5u l=150u b=0                ; 77 kOhm
Xf2_p   f1     fast_b m2 vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; as Xf1_p
Xf2_n   f1     fast   m2 vss sg13_lv_nmos w=2u l=0.13u ng=1   ; as Xf1_n
Xrf2    m2     vbp  vss rppd w=0.5u l=150u b=0                ; as Xrf1

* power-down
Xpd_d   d      en   vdd  vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; thick oxide, a thin one leaks 0.2 nA into the filter at fast_hot
Xpd_f1  f1     en   vdd  vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as Xpd_d
Xpd_vbp vbp    en   vdd  vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as Xpd_d
Xpd_gn  gn     en_b vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1   ; L above minimum for low leakage, holds gn at vss
Xpd_x   x      en_b vss  vss sg13_lv_nmos w=0.5u l=0.5u ng=1   ; as Xpd_gn, holds x at vss

.ends core
