line: output change with the supply stepped from 1.14 V to 1.26 V
* ------------------------------------------------------------------------------
* line.sp   supply steps at 28 us, averages at 23 to 28 and 43 to 48 us
* ------------------------------------------------------------------------------

.include ../spice/pudscbias.spice

.param duty = 0.5

* supplies
Vdd     vdd_s  0      PWL(0 1.14 28u 1.14 29u 1.26)
Vpd     pd_s   0      PWL(0 1.14 0.5u 1.14 0.501u 0)

.include harness.inc

.control
save i(vl1) i(vl2) i(vl3) i(vl4)
tran 1n 48u 0 5n
meas tran low1 avg i(vl1) from=23u to=28u
meas tran high1 avg i(vl1) from=43u to=48u
let change1 = 100 * abs(high1 / low1 - 1)
echo "change_pct = $&change1"
let low1_ua = low1 * 1e6
let high1_ua = high1 * 1e6
echo "low_ua = $&low1_ua"
echo "high_ua = $&high1_ua"
meas tran low2 avg i(vl2) from=23u to=28u
meas tran high2 avg i(vl2) from=43u to=48u
let change2 = 100 * abs(high2 / low2 - 1)
echo "change_pct = $&change2"
let low2_ua = low2 * 1e6
let high2_ua = high2 * 1e6
echo "low_ua = $&low2_ua"
echo "high_ua = $&high2_ua"
meas tran low3 avg i(vl3) from=23u to=28u
meas tran high3 avg i(vl3) from=43u to=48u
let change3 = 100 * abs(high3 / low3 - 1)
echo "change_pct = $&change3"
let low3_ua = low3 * 1e6
let high3_ua = high3 * 1e6
echo "low_ua = $&low3_ua"
echo "high_ua = $&high3_ua"
meas tran low4 avg i(vl4) from=23u to=28u
meas tran high4 avg i(vl4) from=43u to=48u
let change4 = 100 * abs(high4 / low4 - 1)
echo "change_pct = $&change4"
let low4_ua = low4 * 1e6
let high4_ua = high4 * 1e6
echo "low_ua = $&low4_ua"
echo "high_ua = $&high4_ua"
.endc
.end
