ratio: each mirror output against the current of its own cascoded diode
* ------------------------------------------------------------------------------
* ratio.sp   distribution mirror fed at its diode through the filter
* ------------------------------------------------------------------------------

.include ../spice/mirror.spice

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1                                        ; supply route
Ven     en_s   0      {vdd}
Ren     en_s   en     1k                                       ; enable block output
Venb    enb_s  0      0
Renb    enb_s  en_b   1k                                       ; as Ren
Vsel    sel_s  0      0
Rsel1   sel_s  sel1   1k                                       ; phase logic select output
Rsel2   sel_s  sel2   1k                                       ; as Rsel1
Rsel3   sel_s  sel3   1k                                       ; as Rsel1
Rsel4   sel_s  sel4   1k                                       ; as Rsel1

* reference current into the diode
* The ammeter sits between d and the sink, so the ratio is taken against the
* current that the diode carries, whatever the source resistance draws.
Iref    sink   0      1u
Rsource sink   0      100Meg                                   ; output resistance of the follower
Vmeter  d      sink   0

* filter and bias lines to the mirror
* The gate leakage of the mirror returns to d through both filter resistors,
* so they are copied from the core and their drop counts in the ratio.
Xr1     d      f1     0      rppd w=0.5u l=420u b=0            ; as Xr1 of the core
Xr2     f1     vbp    0      rppd w=0.5u l=420u b=0            ; as Xr2 of the core
Rw_vbp  vbp    vbp_m  30                                       ; 200 um line, as the top level
Rw_d    d      d_m    30                                       ; as Rw_vbp
Cw_vbp  vbp_m  0      30f                                      ; as Rw_vbp
Cw_d    d_m    0      30f                                      ; as Rw_vbp

* mirror and its loads
Xdut    vdd 0 d_m vbp_m en en_b sel1 sel2 sel3 sel4 o1 o2 o3 o4 atest mirror
Rw1     o1     l1     100                                      ; output wire, as the harness
Rw2     o2     l2     100                                      ; as Rw1
Rw3     o3     l3     100                                      ; as Rw1
Rw4     o4     l4     100                                      ; as Rw1
Rwat    atest  lat    100                                      ; as Rw1
Vl1     l1     0      {vload}
Vl2     l2     0      {vload}
Vl3     l3     0      {vload}
Vl4     l4     0      {vload}
Vlat    lat    0      {vload}

.control
op

let iref = i(vmeter)
let error1 = 100 * abs(i(vl1) / iref - 1)
let error2 = 100 * abs(i(vl2) / iref - 1)
let error3 = 100 * abs(i(vl3) / iref - 1)
let error4 = 100 * abs(i(vl4) / iref - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error2"
echo "error_pct = $&error3"
echo "error_pct = $&error4"

* operating point
let iref_ua = 1e6 * iref
let iout1_ua = 1e6 * i(vl1)
let iout2_ua = 1e6 * i(vl2)
let iout3_ua = 1e6 * i(vl3)
let iout4_ua = 1e6 * i(vl4)
let diode_vsd = v(vdd) - v(xdut.p)
let source_vsd = v(vdd) - v(xdut.src1)
let filter_drop_uv = 1e6 * (v(vbp_m) - v(d))
echo "iref_ua = $&iref_ua"
echo "iout_ua = $&iout1_ua"
echo "iout_ua = $&iout2_ua"
echo "iout_ua = $&iout3_ua"
echo "iout_ua = $&iout4_ua"
echo "diode_vsd_v = $&diode_vsd"
echo "source_vsd_v = $&source_vsd"
echo "filter_drop_uv = $&filter_drop_uv"
.endc
.end
