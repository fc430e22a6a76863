wake: settling of every output after power-down, released at the worst clock phase
* ------------------------------------------------------------------------------
* wake.sp   pd held 2.5 to 3.5 us, released at the worst phase
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5
.param release = 1u

* supplies
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      PWL(0 {vdd} {release} {vdd} {release + 1n} 0)

.include harness.inc

* replica of the drawn capacitor, ramped to read its value
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u
Vcrep   crep   0      PWL(0 0 35u 0.5)

.control
* reset delay at this corner
* The operating point is the power-down state, so pd can fall at 1 us and
* the run ends 1.5 us later, about twice the slowest delay.
save xdut.ready p_fclk
tran 1n 2.5u 0 5n
let half = 0.5 * maximum(v(xdut.ready))
set half = "$&half"
meas tran ready_at when xdut.ready=$half rise=1 from=1u
let reset_delay = ready_at - 1e-6
let fck = v(p_fclk)[0]
set clock = "$&fck"
set reset_delay = "$&reset_delay"
echo "reset_delay_us = $&reset_delay"

* worst phase
* The counter starts on the first falling clock edge after the reset lets
* go. pd is released so that the reset lets go 20 ns after a falling edge,
* which delays fast by one whole period against the best phase. The bench
* clock falls at (k + 0.5) / fclk. pd is held at least 2.5 us, the 2 us of
* the drift check below and a margin.
let edge = (ceil((2.5e-6 + reset_delay - 20e-9) * fck - 0.5) + 0.5) / fck
let release = edge + 20e-9 - reset_delay

* The mean of the last four cycles still falls by about 0.04% a microsecond
* at the end of the record at slow_cold. Ending 24 us after release puts it
* 0.27% higher, so the record keeps 28 us.
let stop = release + 28e-6
set release = "$&release"
set stop = "$&stop"
alterparam release = $release
reset

save i(vl1) i(vl2) i(vl3) i(vl4) i(vcrep) xdut.x xdut.gn xdut.d xdut.vbp xdut.fast xdut.ready
+    xdut.xanalog.xcore_f1 xdut.xanalog.xcore_tail xdut.xanalog.xcore_bot xdut.vdd_sw p_vref p_fclk
tran 1n $stop 0 5n
let i1 = i(vl1)
let i2 = i(vl2)
let i3 = i(vl3)
let i4 = i(vl4)
let release_us = $release * 1e6
echo "release_us = $&release_us"
meas tran ready_again when xdut.ready=$half rise=1 from=$release
let late = (ready_again - $release - $reset_delay) * 1e9
echo "reset_shift_ns = $&late"

* The operating point at t = 0 is the power-down state. Its drift over the
* 2 us before release shows that every node sits at its final value.
let before = $release - 2e-6
set before = "$&before"
let drift = 0
foreach node xdut.x xdut.gn xdut.d xdut.vbp xdut.xanalog.xcore_f1 xdut.xanalog.xcore_tail xdut.vdd_sw
  meas tran early find v($node) at=$before
  meas tran late find v($node) at=$release
  let drift = max(drift, abs(late - early))
end
let pd_drift_mv = drift * 1e3
echo "pd_drift_mv = $&pd_drift_mv"

meas tran peak1 max i1 from=$release to=$stop
let final_from = $stop - 4e-6
set final_from = "$&final_from"
meas tran final1 avg i1 from=$final_from to=$stop
meas tran x_max max xdut.x from=$release to=$stop
meas tran x_min min xdut.x from=$release to=$stop
meas tran gn_max max xdut.gn from=$release to=$stop
let peak_ratio = peak1 / final1
echo "peak_ratio = $&peak_ratio"
echo "x_max_v = $&x_max"
echo "x_min_v = $&x_min"
echo "gn_max_v = $&gn_max"
meas tran fast_on when xdut.fast=$half rise=1 from=$release
meas tran fast_off when xdut.fast=$half fall=1 from=$release
let fast_us = (fast_off - fast_on) * 1e6
let fast_start_us = (fast_on - $release) * 1e6
echo "fast_us = $&fast_us"
echo "fast_start_us = $&fast_start_us"

* bottom plate of the switched capacitor over the whole wake
meas tran bot_min min xdut.xanalog.xcore_bot from=$release to=$stop
echo "bot_min_v = $&bot_min"

meas tran icrep avg i(vcrep) from=0 to=$stop
let cdrawn = -icrep * 35e-6 / 0.5
let ideal = v(p_vref)[0] * v(p_fclk)[0] * cdrawn
let ideal_t = ideal + 0 * i1
let release_t = $release + 0 * i1
wrdata wake.txt i1 i2 i3 i4 ideal_t
wrdata wake_release.txt release_t
.endc
.end
