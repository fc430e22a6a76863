model circuit: whole circuit at the bench's clock, four output currents
* ------------------------------------------------------------------------------
* circuit.sp   whole-circuit transient that the model is held against
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@
.include @root@/spice/pudscbias.spice

.param duty = @duty@

* record as the output bench, 20 us or 20 clock periods from the balanced
* loop, the last 5 averaged and the 5 before them for the drift. The settle
* counter starts at 8, so fast holds for the first six cycles.
.param tstop = {max(20u, 20 / fclk)}
.param tstart = {tstop - 5 / fclk}
.param tbefore = {tstop - 10 / fclk}
.param preset = 8
.param tfast = {(16 - preset) / fclk}
.csparam tstop = {tstop}
.csparam tstart = {tstart}
.csparam tbefore = {tbefore}
.csparam tfast = {tfast}
.csparam clock = {fclk}
.csparam half = {vdd / 2}

* supplies, pd low throughout
.param vstart = {vdd}
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      0

.include @root@/benches/harness.inc
.include @root@/benches/settled.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 {tstop} 0.5)

.control
set num_threads=1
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

* fast must fall within its preset count, or the record is no settled one
meas tran fast_end when xdut.fast=$&half fall=1 to=$&tfast
let fast_end_us = fast_end * 1e6
echo "fast_end_us = $&fast_end_us"

foreach k 1 2 3 4
  meas tran before avg i(vl$k) from=$&tbefore to=$&tstart
  meas tran last avg i(vl$k) from=$&tstart to=$&tstop
  echo "circuit_before{$k}_a = $&before"
  echo "circuit_out{$k}_a = $&last"
end
.endc
.end
