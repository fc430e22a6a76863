startup: settling of every output after a supply ramp
* ------------------------------------------------------------------------------
* startup.sp   supply ramped from 0 V in 20 us with pd low
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* Under KLU the ramp stopped at typical with "timestep too small" in a diode
* of the pad cell, so this deck takes ngspice's default solver again.
.option sparse

* supplies
Vdd     vdd_s  0      PWL(0 0 20u {vdd})
Vpd     pd_s   0      0

.include harness.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 48u 0.5)

.control
* The mean of the last four cycles still falls by about 0.05% a microsecond
* at 48 us at slow_cold. Ending 24 us after the ramp puts it 0.38% higher,
* so the record keeps 28 us.
save i(vl1) i(vl2) i(vl3) i(vl4) i(vcrep) xdut.x xdut.gn xdut.fast xdut.xanalog.xcore_bot p_vref p_fclk
tran 1n 48u 0 5n
let i1 = i(vl1)
let i2 = i(vl2)
let i3 = i(vl3)
let i4 = i(vl4)
meas tran x_max max xdut.x from=20u to=48u
meas tran x_min min xdut.x from=20u to=48u
meas tran gn_max max xdut.gn from=20u to=48u
echo "x_max_v = $&x_max"
echo "x_min_v = $&x_min"
echo "gn_max_v = $&gn_max"

* bottom plate of the switched capacitor over the whole ramp and start-up
meas tran bot_min min xdut.xanalog.xcore_bot from=0 to=48u
echo "bot_min_v = $&bot_min"
meas tran fast_on when xdut.fast=0.6 rise=1 from=0
meas tran fast_off when xdut.fast=0.6 fall=1 from=0
let fast_us = (fast_off - fast_on) * 1e6
echo "fast_us = $&fast_us"

meas tran icrep avg i(vcrep) from=0 to=48u
let cdrawn = -icrep * 48e-6 / 0.5
let ideal = v(p_vref)[0] * v(p_fclk)[0] * cdrawn
let ideal_t = ideal + 0 * i1
wrdata startup.txt i1 i2 i3 i4 ideal_t
.endc
.end
