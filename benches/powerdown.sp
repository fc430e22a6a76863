powerdown: supply current with pd high and the clock running
* ------------------------------------------------------------------------------
* powerdown.sp   running 5 us, pd from 5 us, current averaged 20 to 30 us
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* supplies
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      PWL(0 0 5u 0 5.001u {vdd})

.include harness.inc

.control
save i(vdd)
tran 1n 30u 0 5n
meas tran idd avg i(vdd) from=20u to=30u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
.endc
.end
