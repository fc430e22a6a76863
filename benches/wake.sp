wake: settling of every output after power-down with the clock running
* ------------------------------------------------------------------------------
* wake.sp   pd held 20 us, released at 20 us
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* supplies
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      PWL(0 {vdd} 20u {vdd} 20.001u 0)

.include harness.inc

.control
save i(vl1) i(vl2) i(vl3) i(vl4) xdut.x xdut.gn xdut.fast p_fclk
tran 1n 60u 0 1n
let i1 = i(vl1)
let i2 = i(vl2)
let i3 = i(vl3)
let i4 = i(vl4)
meas tran peak1 max i1 from=20u to=60u
meas tran final1 avg i1 from=56u to=60u
meas tran x_max max xdut.x from=20u to=60u
meas tran gn_max max xdut.gn from=20u to=60u
let peak_ratio = peak1 / final1
echo "peak_ratio = $&peak_ratio"
echo "x_max_v = $&x_max"
echo "gn_max_v = $&gn_max"
meas tran fast_on when xdut.fast=0.6 rise=1 from=20u
meas tran fast_off when xdut.fast=0.6 fall=1 from=20u
let fast_us = (fast_off - fast_on) * 1e6
echo "fast_us = $&fast_us"
wrdata wake.txt i1 i2 i3 i4
.endc
.end
