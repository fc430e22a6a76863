line: output change between balanced records at 1.14 V and 1.26 V
* ------------------------------------------------------------------------------
* line.sp   balanced records at 1.14 V and 1.26 V
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* record in clock periods
* Each supply gets a record of 21 periods from its own balanced loop. A step
* from 1.14 V moved the outputs by about 5% and needed 24 more periods to
* settle. The settle counter starts at 8, so fast holds for the first six
* cycles. The line figure compares the last windows of 5 periods of the two
* records, and the window before each gives its drift.
.param vlow = 1.14
.param vhigh = 1.26
.param tstop = {21 / fclk}
.param tlast = {tstop - 5 / fclk}
.param tearly = {tstop - 10 / fclk}
.param preset = 8
.param tfast = {(16 - preset) / fclk}
.csparam tstop = {tstop}
.csparam tlast = {tlast}
.csparam tearly = {tearly}
.csparam tfast = {tfast}
.csparam clock = {fclk}
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}

* supplies, pd low throughout
.param vstart = {vlow}
Vdd     vdd_s  0      {vstart}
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
set gmean = "$&gmean"
alter vmean dc = $gmean

* record at 1.14 V
tran 1n $&tstop 0 5n
set low_plot = "$curplot"

* fast must fall within its preset count, or the settle counter started
* elsewhere and the record is no settled one
let half = vlow / 2
meas tran fast_end when xdut.fast=$&half fall=1 to=$&tfast
let fast_end_us = fast_end * 1e6
echo "fast_end_us = $&fast_end_us"

* last two windows at 1.14 V
foreach k 1 2 3 4
  meas tran before$k avg i(vl$k) from=$&tearly to=$&tlast
  meas tran low$k avg i(vl$k) from=$&tlast to=$&tstop
end

* record at 1.26 V
* A reset restores Vmean and drops the save list, so both are set again.
alterparam vstart = $&vhigh
reset
save i(vl1) i(vl2) i(vl3) i(vl4) xdut.fast
alter vmean dc = $gmean
tran 1n $&tstop 0 5n

let half = vhigh / 2
meas tran fast_end when xdut.fast=$&half fall=1 to=$&tfast
let fast_end_us = fast_end * 1e6
echo "fast_end_us = $&fast_end_us"

* change of each output, and the drift into each record's last window
let drift = 0
let low_drift = 0
foreach k 1 2 3 4
  meas tran earlier avg i(vl$k) from=$&tearly to=$&tlast
  meas tran high avg i(vl$k) from=$&tlast to=$&tstop
  let low = {$low_plot}.low$k
  let before = {$low_plot}.before$k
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
