* ------------------------------------------------------------------------------
* sleep.spice   switched logic rail, clamps and power-on reset
* ------------------------------------------------------------------------------

.subckt sleep vdd vss en en_b vdd_sw ready ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4

* header and rail discharge
* A thick-oxide header leaks a few pA when off, a thin-oxide one of this width
* leaks nanoamperes at fast_hot. The discharge device empties the rail in
* power-down, so the power-on reset below fires on every wake.
Xheader vdd_sw en_b vdd    vdd sg13_hv_pmos w=10u l=0.45u ng=2  ; under 20 mV drop at the logic peak current
Xdrain  vdd_sw en_b vss    vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; empties 10 pF in well under 1 us

* decoupling
Xdec1   vdd_sw vss  cap_cmim w=58u l=58u                        ; 5 pF, carries the phase edge charge
Xdec2   vdd_sw vss  cap_cmim w=58u l=58u                      ; second plate, 10 pF in all

* ------------------------------------------------------------------------------
* Power-on reset
* ------------------------------------------------------------------------------
* trip falls once vdd_sw is high enough to drive the two stacked gates, then
* ready rises after the delay stage. Nothing draws current with vdd_sw at 0,
* and only the long pull-up draws some 20 nA with vdd_sw up.

Xtrip_p trip   vss  vdd_sw vdd_sw sg13_lv_pmos w=0.15u l=40u ng=1 ; weak pull-up, sets the trip current
Xtrip_n trip   vdd_sw tstk vss  sg13_hv_nmos w=1u l=1u ng=1   ; thick oxide, its threshold and Xtrip_d set the trip point
Xtrip_d tstk   tstk vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1       ; raises the trip point by one threshold

Xdly_p  slow   trip vdd_sw vdd_sw sg13_lv_pmos w=0.3u l=4u ng=1  ; slow rise, near 0.3 us into Cdly
Xdly_n  slow   trip vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; short L, holds slow low until trip falls
Xcdly   slow   vss  cap_cmim w=20u l=20u                        ; 0.6 pF

* The output buffer runs from vdd, so the load that the released logic puts
* on vdd_sw cannot feed back into the edge of ready. Thick oxide keeps its
* leakage low in power-down, when its input sits at 0 V. Xsnap is kept weak,
* because a 0.3/0.13 snap flipped within picoseconds and stopped the
* transient solver at every wake under 5 ns steps.
Xbuf1_p slow_b slow vdd    vdd  sg13_hv_pmos w=0.6u l=0.45u ng=1   ; small thick-oxide inverter, minimum L
Xsnap   slow   slow_b vdd_sw vdd_sw sg13_lv_pmos w=0.15u l=2u ng=1   ; weak positive feedback, one clean edge on ready
Xbuf1_n slow_b slow vss    vss  sg13_hv_nmos w=0.3u l=0.45u ng=1   ; half the PMOS width
Xbuf2_p ready  slow_b vdd  vdd  sg13_hv_pmos w=0.6u l=0.45u ng=1   ; as Xbuf1_p, drives only the reset of phases
Xbuf2_n ready  slow_b vss  vss  sg13_hv_nmos w=0.3u l=0.45u ng=1   ; half the PMOS width

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
* Every output of the switched rail is held low while en_b is high, so no
* switch of the core or select line of the mirror floats in power-down.

Xcl_ph1  ph1   en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; minimum L, only holds a node at 0 V
Xcl_ph1d ph1d  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_ph2  ph2   en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_ph2d ph2d  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_fast fast  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_sel1 sel1  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_sel2 sel2  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_sel3 sel3  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_sel4 sel4  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1
Xcl_rdy  ready en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; as Xcl_ph1

.ends sleep
