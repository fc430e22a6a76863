model leakage: off devices and start-up on x, d, f1 and vbp at their operating voltages
* ------------------------------------------------------------------------------
* leakage.sp   leakage into the loop and filter nodes
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1                                        ; supply route
Ven     en_s   0      {vdd}
Ren     en_s   en     1k                                       ; enable block output
Venb    enb_s  0      0
Renb    enb_s  en_b   1k                                       ; as Ren

* nodes held at their operating voltages; each source reads the current
* that the devices on its node push into it
Vhold_x   x    0      0
Vhold_d   d    0      @d_v@
Vhold_vbp vbp  0      @d_v@
Vhold_gn  gn   0      @gn_v@
Vcore_d   d_c  0      @d_v@
Vcore_f1  f1_c 0      @d_v@
Vcore_vbp vbp_c 0     @d_v@

* power-down devices of the core
Xpd_d   d_c    en     vdd    vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as Xpd_d of the core
Xpd_f1  f1_c   en     vdd    vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as Xpd_d
Xpd_vbp vbp_c  en     vdd    vdd sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as Xpd_d
Xpd_x   x      en_b   0      0   sg13_lv_nmos w=0.5u l=0.5u ng=1   ; as Xpd_x of the core

* start-up, released
Xstart  vdd 0 d gn vbp en en_b startup

.control
set num_threads=1
op
let leak_x = i(vhold_x)
let leak_d = i(vhold_d)
let leak_vbp = i(vhold_vbp)
let core_d = i(vcore_d)
let core_f1 = i(vcore_f1)
let core_vbp = i(vcore_vbp)
echo "leak_x_a = $&leak_x"
echo "leak_d_a = $&leak_d"
echo "leak_vbp_a = $&leak_vbp"
echo "core_d_a = $&core_d"
echo "core_f1_a = $&core_f1"
echo "core_vbp_a = $&core_vbp"
.endc
.end
