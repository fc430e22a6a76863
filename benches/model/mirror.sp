model mirror: distribution mirror against the drawn diode, swept current
* ------------------------------------------------------------------------------
* mirror.sp   mirror ratio, diode law and gate leakage for the model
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
Vsel    sel_s  0      0
Rsel1   sel_s  sel1   1k                                       ; phase logic select output
Rsel2   sel_s  sel2   1k                                       ; as Rsel1
Rsel3   sel_s  sel3   1k                                       ; as Rsel1
Rsel4   sel_s  sel4   1k                                       ; as Rsel1

* core with its switches open and the follower held off through gn, so the
* swept current runs through the mirror's diode alone
Vlow    low_s  0      0
Rph1    low_s  ph1    1k                                       ; phase logic output
Rph1d   low_s  ph1d   1k                                       ; as Rph1
Rph2    low_s  ph2    1k                                       ; as Rph1
Rph2d   low_s  ph2d   1k                                       ; as Rph1
Rfast   low_s  fast   1k                                       ; as Rph1
Vx      x      0      0
Vgn     gn_s   0      0
Rgn     gn_s   gn     1k                                       ; overrides the OTA output
Xcore   vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x x gn d vbp core
Vref    vref_s 0      {vref}
Rref    vref_s vref   100                                      ; reference source, as the harness

* reference current out of d, swept
* The ammeter reads the diode current with the currents that the filter and
* the off devices return to d, which the bench takes off again.
Iref    sink   0      1u
Rsource sink   0      100Meg                                   ; output resistance of the follower
Vmeter  d      sink   0

* bias lines to the mirror, an ammeter for the gate current
Vgate   vbp    vbp_a  0
Rw_vbp  vbp_a  vbp_m  30                                       ; 200 um line, as the top level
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

* replica of the drawn capacitor, read by a small AC signal
Xc_sw   c_sw   0      cap_cmim w=36.5u l=36.5u                 ; as Xcsw of the core
Vc_sw   c_sw   0      DC 0 AC 1

* replica of one filter resistor, 1 V across
Xr_f    r_f    0      0      rppd w=0.5u l=420u b=0            ; as Xr1 of the core
Vr_f    r_f    0      1

.control
set num_threads=1

op
let filter_ohm = -1 / i(vr_f)
echo "filter_ohm = $&filter_ohm"

ac lin 1 1e5 1e5
let c_sw = abs(imag(i(vc_sw))) / (2 * pi * 1e5)
echo "c_sw_f = $&c_sw"

* diode current, its gate, gate current, filter drop and outputs, 0.3 to 2.6 uA
dc iref 0.3u 2.6u 0.02u
let meter_a = i(vmeter)
let gate_a = i(vgate)
let diode_sg = v(vdd) - v(d)
let drop = v(vbp_m) - v(d)
let out1 = i(vl1)
let out2 = i(vl2)
let out3 = i(vl3)
let out4 = i(vl4)
wrdata mirror_sweep.txt meter_a diode_sg gate_a drop out1 out2 out3 out4
.endc
.end
