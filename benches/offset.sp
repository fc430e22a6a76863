offset: closed-loop operating point of every output against vref*fck*C
* ------------------------------------------------------------------------------
* offset.sp   core, startup and mirror, static phases, loop closed
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1                                        ; supply route
Vref    vref_s 0      {vref}
Rref    vref_s vref   100                                      ; reference source, as the harness
Ven     en_s   0      {vdd}
Ren     en_s   en     1k                                       ; enable block output
Venb    enb_s  0      0
Renb    enb_s  en_b   1k                                       ; as Ren

* static phases, ph1 and ph1d closed
Vhigh   high_s 0      {vdd}
Vlow    low_s  0      0
Rph1    high_s ph1    1k                                       ; phase logic output
Rph1d   high_s ph1d   1k                                       ; as Rph1
Rph2    low_s  ph2    1k                                       ; as Rph1
Rph2d   low_s  ph2d   1k                                       ; as Rph1
Rfast   low_s  fast   1k                                       ; as Rph1
Rsel1   low_s  sel1   1k                                       ; as Rph1
Rsel2   low_s  sel2   1k                                       ; as Rph1
Rsel3   low_s  sel3   1k                                       ; as Rph1
Rsel4   low_s  sel4   1k                                       ; as Rph1

* core with fb tied to x, startup and mirror
Xcore   vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x x gn d vcas vbp core
Xstart  vdd 0 d gn vbp en en_b startup
Rw_vbp  vbp    vbp_m  30                                       ; 200 um line, as the top level
Rw_vcas vcas   vcas_m 30                                       ; as Rw_vbp
Cw_vbp  vbp_m  0      30f                                      ; as Rw_vbp
Cw_vcas vcas_m 0      30f                                      ; as Rw_vbp
Xmirror vdd 0 vbp_m vcas_m en en_b sel1 sel2 sel3 sel4 o1 o2 o3 o4 atest mirror

* output loads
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

* mean current of the switched capacitor
* x sinks C*fck*(vref + Vx) through 1/(fck*C) to -vref, so the offset at x
* moves the current as it does in the switched circuit. The resistor is set
* from the replica capacitor once its value at this corner is known.
Rload   x      xneg   500k                                     ; 1/(fck*C), altered below
Vneg    xneg   0      {-vref}

* replica of the drawn capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u                 ; as Xcsw of the core
Vcrep   crep   0      DC 0 AC 1

* parameters read back
Vp_vref p_vref 0      {vref}
Vp_fclk p_fclk 0      {fclk}

.control
* Values are carried as variables, because every analysis opens a new plot.
op
let fck = v(p_fclk)
let reference = v(p_vref)
set clock = "$&fck"
set voltage = "$&reference"

ac lin 1 1e5 1e5
let cdrawn = abs(imag(i(vcrep)) / (2 * pi * 1e5))
let rmean = 1 / ($clock * cdrawn)
let ideal = $voltage * $clock * cdrawn
set capacitance = "$&cdrawn"
set resistance = "$&rmean"
set target = "$&ideal"
alter rload = $resistance

op

* output error, worst of four
let error1 = 100 * (i(vl1) / $target - 1)
let error2 = 100 * (i(vl2) / $target - 1)
let error3 = 100 * (i(vl3) / $target - 1)
let error4 = 100 * (i(vl4) / $target - 1)
let worst = error1
let worst = (abs(error2) gt abs(worst)) * error2 + (abs(error2) le abs(worst)) * worst
let worst = (abs(error3) gt abs(worst)) * error3 + (abs(error3) le abs(worst)) * worst
let worst = (abs(error4) gt abs(worst)) * error4 + (abs(error4) le abs(worst)) * worst
let worst_abs = abs(worst)
echo "error_pct = $&worst_abs"
echo "signed_error_pct = $&worst"
echo "output_error_pct = $&error1"
echo "output_error_pct = $&error2"
echo "output_error_pct = $&error3"
echo "output_error_pct = $&error4"

* loop state
let offset_mv = 1000 * v(x)
let follower_ua = 1e6 * (v(x) - v(xneg)) / $resistance
let c_pf = 1e12 * $capacitance
echo "offset_mv = $&offset_mv"
echo "follower_ua = $&follower_ua"
echo "c_pf = $&c_pf"
echo "gn_v = $&v(gn)"
echo "d_v = $&v(d)"
echo "sense_v = $&v(xstart.sense)"
echo "kick_v = $&v(xstart.kick)"
.endc
.end
