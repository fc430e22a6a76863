* ------------------------------------------------------------------------------
* startup.spice   start-up of the follower loop after wake
* ------------------------------------------------------------------------------

.subckt startup vdd vss d gn vbp en en_b

* ------------------------------------------------------------------------------
* Follower sense
* ------------------------------------------------------------------------------
* The start-up stays on until the follower itself carries current, a condition
* that pulling d cannot create. The replica's source sits at vss, where x
* averages, so its current never reaches x.

Xfrep   fsense gn    vss  vss sg13_hv_nmos w=1.25u l=1u ng=1  ; an eighth of the follower, lets go at 0.03 to 0.08 uA
Xwen    w0     en_b  vdd  vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ; reference off in power-down
Xw1     w1     vss   w0   vdd sg13_hv_pmos w=0.3u l=40u ng=1  ; four long devices, 6 to 15 nA of reference
Xw2     w2     vss   w1   vdd sg13_hv_pmos w=0.3u l=40u ng=1  ; as Xw1
Xw3     w3     vss   w2   vdd sg13_hv_pmos w=0.3u l=40u ng=1  ; as Xw1
Xw4     fsense vss   w3   vdd sg13_hv_pmos w=0.3u l=40u ng=1  ; as Xw1
Xfhold  fsense en    vdd  vdd sg13_hv_pmos w=0.3u l=1u ng=1   ; fsense high in power-down, so wake starts with the kick

* ------------------------------------------------------------------------------
* Diode sense
* ------------------------------------------------------------------------------
* sense rises once the diode carries about 0.4 uA. It only stops the pull on
* d early, so the spread of the long sink sets no release.

Xrep    sense  d     vdd  vdd sg13_lv_pmos w=2u l=5u ng=1     ; quarter of the diode W/L
Xsink   sense  en    vss  vss sg13_hv_nmos w=0.3u l=40u ng=1  ; about 0.1 uA, thick oxide, a thin-oxide stack leaked 80 nA of gate current at fast_hot
Xhold   sense  en_b  vss  vss sg13_hv_nmos w=0.3u l=1u ng=1   ; sense low in power-down

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* inj_b = nand(fsense, en) and kick = nor(sense, inj_b). Every gate here is
* thick oxide with long L, because sense and fsense move slowly and these
* devices sit across the full supply in power-down.

Xna_pf  inj_b  fsense vdd  vdd sg13_hv_pmos w=0.3u l=2u ng=1  ; long L, small crowbar current on a slow input
Xna_pe  inj_b  en    vdd  vdd sg13_hv_pmos w=0.3u l=2u ng=1   ; as Xna_pf
Xna_nf  inj_b  fsense na  vss sg13_hv_nmos w=0.3u l=2u ng=1   ; as Xna_pf
Xna_ne  na     en    vss  vss sg13_hv_nmos w=0.3u l=2u ng=1   ; as Xna_pf
Xno_ps  no     sense vdd  vdd sg13_hv_pmos w=0.3u l=2u ng=1   ; as Xna_pf
Xno_pi  kick   inj_b no   vdd sg13_hv_pmos w=0.3u l=2u ng=1   ; as Xna_pf
Xno_ns  kick   sense vss  vss sg13_hv_nmos w=0.3u l=2u ng=1   ; as Xna_pf
Xno_ni  kick   inj_b vss  vss sg13_hv_nmos w=0.3u l=2u ng=1   ; as Xna_pf
Xkb_p   kick_b kick  vdd  vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 ; small inverter, drives Xeq_p only
Xkb_n   kick_b kick  vss  vss sg13_hv_nmos w=0.3u l=0.5u ng=1 ; as Xkb_p

* ------------------------------------------------------------------------------
* Actions
* ------------------------------------------------------------------------------
* The pull is weak on purpose. A strong one overruns sense and drags d and vbp
* well below their final values, so every output overshoots on wake.

Xpull   d      kick  vss  vss sg13_hv_nmos w=0.3u l=1u ng=1   ; a few uA into Cd
Xeq_p   d      kick_b vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; vbp and the mirror follow d while the pull is on
Xeq_n   d      kick  vbp  vss sg13_lv_nmos w=2u l=0.13u ng=1  ; as Xeq_p
Xinj    gn     inj_b vdd  vdd sg13_lv_pmos w=0.3u l=5u ng=1   ; lifts gn off vss until the follower conducts

.ends startup
