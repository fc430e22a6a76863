loop: phase margin of the OTA loop in both switch states
* ------------------------------------------------------------------------------
* loop.sp   loop broken between x and fb, switched capacitor as its mean
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

* supplies
Vdd     vdd    0      {vdd}
Vref    vref   0      {vref}
Ven     en     0      {vdd}
Venb    en_b   0      0
Vfast   fast   0      0
Vph1    ph1    0      0
Vph1d   ph1d   0      0
Vph2    ph2    0      0
Vph2d   ph2d   0      0
Vsel    sel    0      0

* core with its loop opened at fb
Xanalog vdd 0 vref ph1 ph1d ph2 ph2d en en_b fast x fb gn d vbp sel sel sel sel o1 o2 o3 o4 atest
+       analog
Vo1     o1     0      {vload}
Vo2     o2     0      {vload}
Vo3     o3     0      {vload}
Vo4     o4     0      {vload}
Vat     atest  0      {vload}

* mean current of the switched capacitor
* x sinks vref*fck*C through 1/(fck*C) to -vref; the resistor is set from the
* replica capacitor below once its value at this corner is known.
Rload   x      xneg   500k
Vneg    xneg   0      {-vref}
Vfclk   pfclk  0      {fclk}

* loop break
Lbreak  x      fbdc   1e6
Vinject fb     fbdc   DC 0 AC 1

* replica of the drawn capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      DC 0 AC 1

.control
* Values are carried as variables, because every analysis opens a new plot.
op
let vsupply = v(vdd)
let fck = v(pfclk)
set supply = "$&vsupply"
set clock = "$&fck"
ac lin 1 1e5 1e5
let cdrawn = abs(imag(i(vcrep)) / (2 * pi * 1e5))
let rmean = 1 / ($clock * cdrawn)
alter rload = $&rmean

* ph1 and ph1d closed, then ph2 and ph2d
foreach state 1 2
  if $state = 1
    alter vph1 dc = $supply
    alter vph1d dc = $supply
  else
    alter vph1 dc = 0
    alter vph1d dc = 0
    alter vph2 dc = $supply
    alter vph2d dc = $supply
  end
  ac dec 40 10 100e6
  let loopgain = -v(x) / v(fb)
  let magnitude = abs(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac crossover when magnitude=1
  meas ac phase_cross find phase at=crossover
  let margin = 180 + phase_cross
  let crossover_khz = crossover / 1e3
  let gain_low = magnitude[0]
  echo "crossover_khz = $&crossover_khz"
  echo "dc_gain = $&gain_low"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
