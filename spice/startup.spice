* ------------------------------------------------------------------------------
* startup.spice   start-up detector on the diode node
* ------------------------------------------------------------------------------

.subckt startup vdd vss d gn vbp en en_b

* detector
* The replica copies a quarter of the diode current against a fixed sink,
* so sense stays low until the diode carries about 0.5 uA.
Xrep    sense  d    vdd  vdd sg13_lv_pmos w=2u l=5u ng=1      ; quarter of the diode W/L
Xsink1  sense  en   s1   vss sg13_lv_nmos w=0.15u l=40u ng=1   ; four long devices in series, about 0.12 uA
Xsink2  s1     en   s2   vss sg13_lv_nmos w=0.15u l=40u ng=1   ; as Xsink1
Xsink3  s2     en   s3   vss sg13_lv_nmos w=0.15u l=40u ng=1   ; as Xsink1
Xsink4  s3     en   vss  vss sg13_lv_nmos w=0.15u l=40u ng=1   ; as Xsink1
Xhold   sense  en   vdd  vdd sg13_hv_pmos w=0.3u l=1u ng=1     ; sense high in power-down

* inverter
* Every device that sits across the full supply in power-down is thick
* oxide; thin-oxide ones of these sizes leak 1 to 5 nA each at fast_hot.
Xinv_p  kick   sense vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1    ; long L, small crowbar current while sense moves slowly
Xinv_n  kick   sense vss vss sg13_hv_nmos w=0.3u l=2u ng=1    ; as Xinv_p

* pull d down directly
* Pulling d itself, rather than charging gn, brings Cd down without routing
* its charge through the follower into Cx.
Xpull   d      kick vss  vss sg13_hv_nmos w=2u l=0.45u ng=1   ; brings Cd down within 0.3 us at slow_cold

* equalize vbp with d
* The switch carries the filter capacitors down with d while the pull is on,
* so vbp and the mirror's cascode bias do not wait for the RC sections.
Xeq_p   d      kick_b vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; as the fast-settle switches
Xeq_n   d      kick   vbp vss sg13_lv_nmos w=2u l=0.13u ng=1   ; as Xeq_p

* small kick into gn
Xinj    gn     kick_b vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; about 0.5 uA, helps the OTA leave the rail
Xkb_p   kick_b kick vdd  vdd sg13_hv_pmos w=0.3u l=0.5u ng=1   ; small thick-oxide inverter, drives the gates of Xinj and Xeq_p
Xkb_n   kick_b kick vss  vss sg13_hv_nmos w=0.3u l=0.5u ng=1   ; as Xkb_p

.ends startup
