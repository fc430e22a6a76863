output: four output currents, error, ripple, drift and supply current
* ------------------------------------------------------------------------------
* output.sp   whole circuit in normal operation from its balanced loop
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* record of 20 us or 20 clock periods from the balanced loop, the last 5
* averaged and the 5 before them for the drift. The settle counter starts at
* 8, so fast holds for the first six cycles.
.param tstop = {max(20u, 20 / fclk)}
.param tstart = {tstop - 5 / fclk}
.param preset = 8
.param tfast = {(16 - preset) / fclk}
.csparam tstop = {tstop}
.csparam tstart = {tstart}
.csparam tfast = {tfast}
.csparam clock = {fclk}
.csparam half = {vdd / 2}

* supplies, pd low throughout
.param vstart = {vdd}
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      0

.include harness.inc
.include settled.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 {tstop} 0.5)

.control
save i(vdd) i(vl1) i(vl2) i(vl3) i(vl4) i(vcrep) xdut.xanalog.xcore_bot xdut.fast p_vref p_fclk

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
let i1 = i(vl1)
let i2 = i(vl2)
let i3 = i(vl3)
let i4 = i(vl4)

* fast must fall within its preset count, or the settle counter started
* elsewhere and the record is no settled one
meas tran fast_end when xdut.fast=$&half fall=1 to=$&tfast
let fast_end_us = fast_end * 1e6
echo "fast_end_us = $&fast_end_us"

meas tran cur1 avg i1 from=$&tstart to=$&tstop
meas tran cur2 avg i2 from=$&tstart to=$&tstop
meas tran cur3 avg i3 from=$&tstart to=$&tstop
meas tran cur4 avg i4 from=$&tstart to=$&tstop
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
meas tran icrep avg i(vcrep) from=$&tstart to=$&tstop
let cdrawn = -icrep * tstop / 0.5
let ideal = v(p_vref)[0] * v(p_fclk)[0] * cdrawn
let iout1_ua = cur1 * 1e6
let iout2_ua = cur2 * 1e6
let iout3_ua = cur3 * 1e6
let iout4_ua = cur4 * 1e6
let err1 = 100 * abs(cur1 / ideal - 1)
let err2 = 100 * abs(cur2 / ideal - 1)
let err3 = 100 * abs(cur3 / ideal - 1)
let err4 = 100 * abs(cur4 / ideal - 1)
let idd_ua = -idd * 1e6
let c_pf = cdrawn * 1e12
echo "c_pf = $&c_pf"
echo "iout_ua = $&iout1_ua"
echo "iout_ua = $&iout2_ua"
echo "iout_ua = $&iout3_ua"
echo "iout_ua = $&iout4_ua"
echo "error_pct = $&err1"
echo "error_pct = $&err2"
echo "error_pct = $&err3"
echo "error_pct = $&err4"
echo "idd_ua = $&idd_ua"

* bottom plate of the switched capacitor, never far below vss
meas tran bot_min min xdut.xanalog.xcore_bot from=$&tstart to=$&tstop
echo "bot_min_v = $&bot_min"
wrdata output.txt i1 i2 i3 i4
.endc
.end
