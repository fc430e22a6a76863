offset: every output against vref*fck*C, switched at both duty ends, under mismatch
* ------------------------------------------------------------------------------
* offset.sp   core, startup and mirror, loop closed, phases from sources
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

* phases from sources, as the phase logic makes them from a clock that rises
* at every period start, ph1 high at t = 0
* Each late phase trails its early phase by 1 ns and the other group starts
* 1 ns after it. The operating point is taken in ph1, where every switch
* leaves x alone.
.param duty = 0.5
.param period = {1 / fclk}
.param fall1 = {duty * period + 0.2n}
.param rise2 = {fall1 + 2n}
.param low1 = {period - (fall1 - 2.2n) - 0.2n}
.param high2 = {period + 0.2n - rise2 - 0.1n}
Vph1    ph1_s  0      PULSE({vdd} 0 {fall1} 0.1n 0.1n {low1} {period})
Vph1d   ph1d_s 0      PULSE({vdd} 0 {fall1 + 1n} 0.1n 0.1n {low1} {period})
Vph2    ph2_s  0      PULSE(0 {vdd} {rise2} 0.1n 0.1n {high2} {period})
Vph2d   ph2d_s 0      PULSE(0 {vdd} {rise2 + 1n} 0.1n 0.1n {high2} {period})
Rph1    ph1_s  ph1    1k                                       ; phase logic output
Rph1d   ph1d_s ph1d   1k                                       ; as Rph1
Rph2    ph2_s  ph2    1k                                       ; as Rph1
Rph2d   ph2d_s ph2d   1k                                       ; as Rph1
Vlow    low_s  0      0
Rfast   low_s  fast   1k                                       ; as Rph1
Rsel1   low_s  sel1   1k                                       ; as Rph1
Rsel2   low_s  sel2   1k                                       ; as Rph1
Rsel3   low_s  sel3   1k                                       ; as Rph1
Rsel4   low_s  sel4   1k                                       ; as Rph1

* core, start-up and mirror, fb tied to x
Xanalog vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x x gn d vbp sel1 sel2 sel3 sel4 o1 o2 o3 o4 atest
+       analog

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
* from the replica capacitor once its value at this corner is known, and a
* bench switch lets it go 20 ns into each transient.
Rload   x      xload  500k                                     ; 1/(fck*C), altered below
Sload   xload  xneg   hold   0     release
Vhold   hold   0      PWL(0 1 10n 1 20n 0)
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15
Vneg    xneg   0      {-vref}

* replica of the drawn capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u                 ; as Xcsw of the core
Vcrep   crep   0      DC 0 AC 1

* parameters read back
Vp_vref p_vref 0      {vref}
Vp_fclk p_fclk 0      {fclk}

.control
* Values are carried as variables, because every analysis opens a new plot
* and reset takes back every alter.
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

* operating point, worst of four
let error1 = 100 * (i(vl1) / $target - 1)
let error2 = 100 * (i(vl2) / $target - 1)
let error3 = 100 * (i(vl3) / $target - 1)
let error4 = 100 * (i(vl4) / $target - 1)
let worst = error1
let worst = (abs(error2) gt abs(worst)) * error2 + (abs(error2) le abs(worst)) * worst
let worst = (abs(error3) gt abs(worst)) * error3 + (abs(error3) le abs(worst)) * worst
let worst = (abs(error4) gt abs(worst)) * error4 + (abs(error4) le abs(worst)) * worst
echo "dc_error_pct = $&worst"

* loop state
let offset_mv = 1000 * v(x)
let follower_ua = 1e6 * (v(x) - v(xneg)) / $resistance
let c_pf = 1e12 * $capacitance
echo "offset_mv = $&offset_mv"
echo "follower_ua = $&follower_ua"
echo "c_pf = $&c_pf"
echo "gn_v = $&v(gn)"
echo "d_v = $&v(d)"

* switched, at both ends of the accepted duty cycle
* Each record starts from the operating point above, with the mean resistor
* let go before the first ph2, so it carries the sampling, averaging and
* injection terms that the resistor leaves out. Two windows of two periods
* each close the record, and their difference is printed as the drift.
let stop = 12 / $clock
let middle = 10 / $clock
let early = 8 / $clock
set stop = "$&stop"
set middle = "$&middle"
set early = "$&early"
set largest = 0
set signed = 0
set drift = 0
foreach duty 0.45 0.55
  alterparam duty = $duty
  reset
  alter rload = $resistance
  save i(vl1) i(vl2) i(vl3) i(vl4)
  tran 0.5n $stop 0 5n
  foreach k 1 2 3 4
    meas tran late avg i(vl$k) from=$middle to=$stop
    meas tran before avg i(vl$k) from=$early to=$middle
    let error = 100 * (late / $target - 1)
    let change = 100 * abs(late / before - 1)
    echo "switched_error_pct = $&error"
    let larger = abs(error) gt $largest
    if larger
      let magnitude = abs(error)
      set largest = "$&magnitude"
      set signed = "$&error"
    end
    let change = max(change, $drift)
    set drift = "$&change"
  end
end
echo "error_pct = $largest"
echo "signed_error_pct = $signed"
echo "drift_pct = $drift"
.endc
.end
