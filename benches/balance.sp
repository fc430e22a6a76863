balance: extracted core with the mirror's diode, a source copy against vref*fck*C
* ------------------------------------------------------------------------------
* balance.sp   core loop at DC, switched capacitor as its mean
* ------------------------------------------------------------------------------

.include ../spice/core.spice
.include ../spice/ota.spice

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

* core with fb tied to x
Xcore   vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x x gn d vbp core

* cascoded diode, as in the mirror's array
Xdiode  p      d      vdd    vdd sg13_lv_pmos w=8u l=5u ng=2   ; as Xdiode of the mirror
Xdcas   d      vcas   p      vdd sg13_hv_pmos w=16u l=1u ng=4  ; as Xdcas of the mirror
Xc2     vbp    vdd    cap_cmim w=36.5u l=36.5u                 ; as Xc2 of the mirror

* cascode bias, one replica of the mirror's own
* 0.25 uA through a quarter-size cascode over a triode device, as the mirror
* biases its output cascodes.
Ibias   vcas   0      0.25u
Xrep    vcas   vcas   stack  vdd sg13_hv_pmos w=4u l=1u        ; output cascode at a quarter
Xtri    stack  vcas   vdd    vdd sg13_hv_pmos w=3u l=8u        ; triode, VSD near 0.17 V

* one source device of the mirror, its drain held at the diode's own drain
Xcopy   copy   vbp    vdd    vdd sg13_lv_pmos w=8u l=5u ng=2   ; as Xsrc1 of the mirror
Vcopy   copy   copy_s 0
Ecopy   copy_s 0      p 0 1

* mean current of the switched capacitor
* x sinks C*fck*(vref + Vx) through 1/(fck*C) to -vref. The resistor is set
* from the replica capacitor once its value at this corner is known.
Rload   x      xneg   500k                                     ; 1/(fck*C), altered below
Vneg    xneg   0      {-vref}

* replica of the drawn capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u                 ; as Xcsw of the core
Vcrep   crep   0      DC 0 AC 1

* parameters read back
Vp_vref p_vref 0      {vref}
Vp_fclk p_fclk 0      {fclk}

* the loop has a second state with no current, so start near the first
.nodeset v(d)={vdd-0.55} v(gn)=0.6 v(x)=0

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
set resistance = "$&rmean"
set target = "$&ideal"
alter rload = $resistance

op
let copy_error_pct = 100 * (i(vcopy) / $target - 1)
let follower_ua = 1e6 * (v(x) - v(xneg)) / $resistance
let offset_mv = 1000 * v(x)
echo "copy_error_pct = $&copy_error_pct"
echo "follower_ua = $&follower_ua"
echo "offset_mv = $&offset_mv"
echo "d_v = $&v(d)"
echo "gn_v = $&v(gn)"
echo "vcas_v = $&v(vcas)"
.endc
.end
