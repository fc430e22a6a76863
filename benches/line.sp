line: output change with the supply stepped from 1.14 V to 1.26 V
* ------------------------------------------------------------------------------
* line.sp   supply steps at 30 us, averages at 25 to 30 and 55 to 60 us
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* supplies
Vdd     vdd_s  0      PWL(0 1.14 30u 1.14 31u 1.26)
Vpd     pd_s   0      PWL(0 1.14 1u 1.14 1.001u 0)

.include harness.inc

.control
save i(vl1) i(vl2) i(vl3) i(vl4)
tran 1n 60u 0 1n
meas tran low1 avg i(vl1) from=25u to=30u
meas tran high1 avg i(vl1) from=55u to=60u
let change1 = 100 * abs(high1 / low1 - 1)
echo "change_pct = $&change1"
meas tran low2 avg i(vl2) from=25u to=30u
meas tran high2 avg i(vl2) from=55u to=60u
let change2 = 100 * abs(high2 / low2 - 1)
echo "change_pct = $&change2"
meas tran low3 avg i(vl3) from=25u to=30u
meas tran high3 avg i(vl3) from=55u to=60u
let change3 = 100 * abs(high3 / low3 - 1)
echo "change_pct = $&change3"
meas tran low4 avg i(vl4) from=25u to=30u
meas tran high4 avg i(vl4) from=55u to=60u
let change4 = 100 * abs(high4 / low4 - 1)
echo "change_pct = $&change4"
.endc
.end
