line: output change with the supply stepped from 1.14 V to 1.26 V
* ------------------------------------------------------------------------------
* line.sp   balanced start at 1.14 V, supply stepped after two windows
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* record in clock periods
* The settle counter starts at 8, so fast holds for the first six cycles. Two
* windows of 5 periods at 1.14 V end at the step, which takes 1 us, and two
* more end the record at 1.26 V. The step moves the outputs by about 5%, which
* decays with the loop's slowest time constant, near 3 us, so the record runs
* 24 periods past it. The line figure compares the last window of each supply,
* and the window before each gives its drift.
.param vlow = 1.14
.param vhigh = 1.26
.param tstep = {21 / fclk}
.param tstop = {tstep + 1u + 24 / fclk}
.param tlow0 = {tstep - 10 / fclk}
.param tlow1 = {tstep - 5 / fclk}
.param thigh0 = {tstop - 10 / fclk}
.param thigh1 = {tstop - 5 / fclk}
.param preset = 8
.param tfast = {(16 - preset) / fclk}
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam tlow0 = {tlow0}
.csparam tlow1 = {tlow1}
.csparam thigh0 = {thigh0}
.csparam thigh1 = {thigh1}
.csparam tfast = {tfast}
.csparam clock = {fclk}
.csparam half = {vlow / 2}

* supplies, pd low throughout
.param vstart = {vlow}
Vdd     vdd_s  0      PWL(0 {vlow} {tstep} {vlow} {tstep + 1u} {vhigh})
Vpd     pd_s   0      0

.include harness.inc
.include settled.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 {tstop} 0.5)

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vcrep) xdut.fast

* balanced start at fck*C of the replica
* The replica's ramp current over 1 ns gives C. A transient, not an AC run,
* takes that operating point, because only a transient's holds the .ic. It
* may fall back to ngspice's transient operating point, which drops the .ic
* and costs about a minute but leaves C right.
tran 0.1n 1n
meas tran istart avg i(vcrep) from=0.2n to=1n
let gmean = -istart * tstop / 0.5 * clock
alter vmean dc = $&gmean

tran 1n $&tstop 0 5n

* fast must fall within its preset count, or the settle counter started
* elsewhere and the record is no settled one
meas tran fast_end when xdut.fast=$&half fall=1 to=$&tfast
let fast_end_us = fast_end * 1e6
echo "fast_end_us = $&fast_end_us"

* change of each output, and the drift of each supply's last two windows
let drift = 0
let low_drift = 0
foreach k 1 2 3 4
  meas tran before avg i(vl$k) from=$&tlow0 to=$&tlow1
  meas tran low avg i(vl$k) from=$&tlow1 to=$&tstep
  meas tran earlier avg i(vl$k) from=$&thigh0 to=$&thigh1
  meas tran high avg i(vl$k) from=$&thigh1 to=$&tstop
  let change = 100 * abs(high / low - 1)
  let low_ua = low * 1e6
  let high_ua = high * 1e6
  echo "change_pct = $&change"
  echo "low_ua = $&low_ua"
  echo "high_ua = $&high_ua"
  let low_drift = max(low_drift, 100 * abs(low / before - 1))
  let drift = max(drift, 100 * abs(high / earlier - 1))
end
echo "low_drift_pct = $&low_drift"
echo "drift_pct = $&drift"
.endc
.end
