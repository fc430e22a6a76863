analog_balance: extracted core, start-up and mirror, each output against vref*fck*C
* ------------------------------------------------------------------------------
* analog_balance.sp   drawn analog block at DC, switched capacitor as its mean
* ------------------------------------------------------------------------------

.include ../spice/analog.spice
.include ../spice/core.spice
.include ../spice/ota.spice
.include ../spice/startup.spice
.include ../spice/mirror.spice

* supplies and control
Vdd     vdd_s  0      {vdd}                                    ; supply of the corner
Rdd     vdd_s  vdd    1                                        ; supply route
Vref    vref_s 0      {vref}                                   ; reference of the corner
Rref    vref_s vref   100                                      ; reference source, as the harness
Ven     en_s   0      {vdd}                                    ; block enabled
Ren     en_s   en     1k                                       ; enable block output
Venb    enb_s  0      0                                        ; block enabled, en_b low
Renb    enb_s  en_b   1k                                       ; as Ren

* static phases with ph1 and ph1d closed, selects low
Vhigh   high_s 0      {vdd}                                    ; closed switch gate
Vlow    low_s  0      0                                        ; open switch gate, select low
Rph1    high_s ph1    1k                                       ; phase logic output
Rph1d   high_s ph1d   1k                                       ; as Rph1
Rph2    low_s  ph2    1k                                       ; as Rph1
Rph2d   low_s  ph2d   1k                                       ; as Rph1
Rfast   low_s  fast   1k                                       ; as Rph1
Rsel1   low_s  sel1   1k                                       ; as Rph1, outputs on and test path off
Rsel2   low_s  sel2   1k                                       ; as Rsel1
Rsel3   low_s  sel3   1k                                       ; as Rsel1
Rsel4   low_s  sel4   1k                                       ; as Rsel1

* drawn block with fb tied to x
Xanalog vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x x gn d vbp sel1 sel2 sel3 sel4
+       o1 o2 o3 o4 atest analog                               ; block under test

* outputs and test pad held at vload through their wires
Rw1     o1     l1     100                                      ; output wire, as the harness
Rw2     o2     l2     100                                      ; as Rw1
Rw3     o3     l3     100                                      ; as Rw1
Rw4     o4     l4     100                                      ; as Rw1
Rwat    atest  lat    100                                      ; as Rw1
Vl1     l1     0      {vload}                                  ; load voltage, ammeter of the output
Vl2     l2     0      {vload}                                  ; as Vl1
Vl3     l3     0      {vload}                                  ; as Vl1
Vl4     l4     0      {vload}                                  ; as Vl1
Vlat    lat    0      {vload}                                  ; test pad held by the tester

* mean current of the switched capacitor
* x sinks C*fck*(vref + Vx) through 1/(fck*C) to -vref. The resistor is set
* from the replica capacitor once its value at this corner is known.
Rload   x      xneg   500k                                     ; 1/(fck*C), altered below
Vneg    xneg   0      {-vref}                                  ; far end of the mean resistor

* replica of the drawn capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u                 ; as Xcsw of the core
Vcrep   crep   0      DC 0 AC 1                                ; reads the replica's admittance

* parameters read back
Vp_vref p_vref 0      {vref}                                   ; vref read back
Vp_fclk p_fclk 0      {fclk}                                   ; fck read back

* the loop has a second state with no current, so start near the first
.nodeset v(d)={vdd-0.55} v(vbp)={vdd-0.55} v(gn)=0.6 v(x)=0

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
let error1 = 100 * (i(vl1) / $target - 1)
let error2 = 100 * (i(vl2) / $target - 1)
let error3 = 100 * (i(vl3) / $target - 1)
let error4 = 100 * (i(vl4) / $target - 1)
echo "error_pct = $&error1"
echo "error_pct = $&error2"
echo "error_pct = $&error3"
echo "error_pct = $&error4"

* operating point, the start-up let go
let follower_ua = 1e6 * (v(x) - v(xneg)) / $resistance
let offset_mv = 1000 * v(x)
let filter_drop_uv = 1e6 * (v(vbp) - v(d))
echo "follower_ua = $&follower_ua"
echo "offset_mv = $&offset_mv"
echo "filter_drop_uv = $&filter_drop_uv"
echo "kick_v = $&v(xanalog.xstartup_kick)"
echo "d_v = $&v(d)"
echo "gn_v = $&v(gn)"
.endc
.end
