wake: settling of every output after power-down with the clock running
* ------------------------------------------------------------------------------
* wake.sp   pd held 5 us, released at 5 us
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* supplies
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      PWL(0 {vdd} 5u {vdd} 5.001u 0)

.include harness.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 33u 0.5)

.control
save i(vl1) i(vl2) i(vl3) i(vl4) i(vcrep) xdut.x xdut.gn xdut.d xdut.vbp xdut.fast
+    xdut.xcore.f1 xdut.xcore.tail xdut.vdd_sw p_vref p_fclk
tran 1n 33u 0 5n
let i1 = i(vl1)
let i2 = i(vl2)
let i3 = i(vl3)
let i4 = i(vl4)

* The operating point at t = 0 is the power-down state. Its drift over the
* last 2 us of power-down shows that every node sits at its final value.
let drift = 0
foreach node xdut.x xdut.gn xdut.d xdut.vbp xdut.xcore.f1 xdut.xcore.tail xdut.vdd_sw
  meas tran early find v($node) at=3u
  meas tran late find v($node) at=5u
  let drift = max(drift, abs(late - early))
end
let pd_drift_mv = drift * 1e3
echo "pd_drift_mv = $&pd_drift_mv"

meas tran peak1 max i1 from=5u to=33u
meas tran final1 avg i1 from=29u to=33u
meas tran x_max max xdut.x from=5u to=33u
meas tran x_min min xdut.x from=5u to=33u
meas tran gn_max max xdut.gn from=5u to=33u
let peak_ratio = peak1 / final1
echo "peak_ratio = $&peak_ratio"
echo "x_max_v = $&x_max"
echo "x_min_v = $&x_min"
echo "gn_max_v = $&gn_max"
meas tran fast_on when xdut.fast=0.6 rise=1 from=5u
meas tran fast_off when xdut.fast=0.6 fall=1 from=5u
let fast_us = (fast_off - fast_on) * 1e6
echo "fast_us = $&fast_us"

meas tran icrep avg i(vcrep) from=0 to=33u
let cdrawn = -icrep * 33e-6 / 0.5
let ideal = v(p_vref)[0] * v(p_fclk)[0] * cdrawn
let ideal_t = ideal + 0 * i1
wrdata wake.txt i1 i2 i3 i4 ideal_t
.endc
.end
