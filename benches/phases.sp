phases: non-overlap, closing order, settle count and power-down of the phase logic
* ------------------------------------------------------------------------------
* phases.sp   phase logic on its switched rail, two wakes
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/phases.spice
.include ../spice/enable.spice
.include ../spice/sleep.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The deck starts awake and goes straight into the long power-down, which
* lets the rail collapse, so the flip-flops come up under the power-on reset.
* That wake counts up to the end count. The short power-down follows with
* the rail still up, so the flip-flops hold that count until en resets them
* and only that reset can bring fast back. Every en edge falls in a low
* clock phase, where the gated clock of the top level keeps it.
*
* The clock is held low until 0.95 us after the long power-down. The power-on
* reset must let go before the first falling edge at 2.5 us, or the count
* ends too late for the check ahead of the short power-down. At slow_cold it
* lets go 0.72 us after en.
*
* After each release the clock runs four periods at 1 MHz, which hold the
* measured edges, and then counts at 10 MHz, because each clock period costs
* about 9 s of CPU at slow_cold. At 10 MHz the gaps read 12 to 14 ps wider
* there, so they are not measured at that rate.
*
* The long power-down lasts 1 us, set by the discharge of vdd_sw at
* slow_cold, the slowest corner for it, where the rail stays below 55 mV over
* the last 100 ns. The power-on reset is armed again about 0.3 us in. A
* shorter power-down would save little CPU, because no clock edge falls in it.

Vdd     vdd    0      {vdd}

* clock and power-down through the enable block of the top level
Vclk    clk_s  0      PWL(
+       0n 0
+       2000n 0 2001n {vdd} 2500n {vdd} 2501n 0  3000n 0 3001n {vdd} 3500n {vdd} 3501n 0
+       4000n 0 4001n {vdd} 4500n {vdd} 4501n 0  5000n 0 5001n {vdd} 5500n {vdd} 5501n 0
+       6000n 0 6001n {vdd} 6050n {vdd} 6051n 0  6100n 0 6101n {vdd} 6150n {vdd} 6151n 0  6200n 0 6201n {vdd} 6250n {vdd} 6251n 0  6300n 0 6301n {vdd} 6350n {vdd} 6351n 0
+       6400n 0 6401n {vdd} 6450n {vdd} 6451n 0  6500n 0 6501n {vdd} 6550n {vdd} 6551n 0  6600n 0 6601n {vdd} 6650n {vdd} 6651n 0  6700n 0 6701n {vdd} 6750n {vdd} 6751n 0
+       6800n 0 6801n {vdd} 6850n {vdd} 6851n 0  6900n 0 6901n {vdd} 6950n {vdd} 6951n 0  7000n 0 7001n {vdd} 7050n {vdd} 7051n 0  7100n 0 7101n {vdd} 7150n {vdd} 7151n 0
+       7200n 0 7201n {vdd} 7250n {vdd} 7251n 0  7300n 0 7301n {vdd} 7350n {vdd} 7351n 0
+       7400n 0 7401n {vdd} 7900n {vdd} 7901n 0  8400n 0 8401n {vdd} 8900n {vdd} 8901n 0
+       9400n 0 9401n {vdd} 9900n {vdd} 9901n 0  10400n 0 10401n {vdd} 10900n {vdd} 10901n 0
+       11400n 0 11401n {vdd} 11450n {vdd} 11451n 0  11500n 0 11501n {vdd} 11550n {vdd} 11551n 0  11600n 0 11601n {vdd} 11650n {vdd} 11651n 0  11700n 0 11701n {vdd} 11750n {vdd} 11751n 0
+       11800n 0 11801n {vdd} 11850n {vdd} 11851n 0  11900n 0 11901n {vdd} 11950n {vdd} 11951n 0  12000n 0 12001n {vdd} 12050n {vdd} 12051n 0  12100n 0 12101n {vdd} 12150n {vdd} 12151n 0
+       12200n 0 12201n {vdd} 12250n {vdd} 12251n 0  12300n 0 12301n {vdd} 12350n {vdd} 12351n 0  12400n 0 12401n {vdd} 12450n {vdd} 12451n 0  12500n 0 12501n {vdd} 12550n {vdd} 12551n 0
+       12600n 0 12601n {vdd} 12650n {vdd} 12651n 0)
Rclk    clk_s  clk    1k
Cclk    clk    0      200f
Vpd     pd_s   0      PWL(0 0  0.05u 0  0.051u {vdd}  1.05u {vdd}  1.051u 0
+                         7.275u 0  7.276u {vdd}  7.375u {vdd}  7.376u 0)
Rpd     pd_s   pd     1k
Cpd     pd     0      200f
Xenable vdd    0      clk    pd     en     en_b   clk_g  enable

* test select stepped through every code in the short power-down
Vtest   test_s 0      {vdd}
Rtest   test_s test_en 1k
Vsel0   sel0_s 0      PWL(0 0  7.335u 0  7.336u {vdd}  7.345u {vdd}  7.346u 0  7.355u 0  7.356u {vdd})
Rsel0   sel0_s test_sel0 1k
Vsel1   sel1_s 0      PWL(0 0  7.345u 0  7.346u {vdd})
Rsel1   sel1_s test_sel1 1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

Xsleep  vdd    0      en     en_b   vdd_sw ready
+       ph1    ph1d   ph2    ph2d   fast   sel1   sel2   sel3   sel4   sleep
Xdut    vdd_sw 0 clk_g en ready test_en test_sel0 test_sel1
+       ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4 phases

* phase lines to the switches
Rw_ph1  ph1    ph1_l  15
Rw_ph1d ph1d   ph1d_l 15
Rw_ph2  ph2    ph2_l  15
Rw_ph2d ph2d   ph2d_l 15
Rw_fast fast   fast_l 15
Cw_ph1  ph1_l  0      20f
Cw_ph1d ph1d_l 0      20f
Cw_ph2  ph2_l  0      20f
Cw_ph2d ph2d_l 0      20f
Cw_fast fast_l 0      20f

* select lines to the steering gates of the mirror
Cw_sel1 sel1   0      10f
Cw_sel2 sel2   0      10f
Cw_sel3 sel3   0      10f
Cw_sel4 sel4   0      10f

* leakage stand-ins
* 10 MOhm to vdd on every line takes the place of leakage and coupling into
* a line that nothing drives. With the rail collapsed, an output left
* floating rises well above 0.1 V within the power-down and fails pd_ok.
Rp_ph1  ph1_l  vdd    10Meg
Rp_ph1d ph1d_l vdd    10Meg
Rp_ph2  ph2_l  vdd    10Meg
Rp_ph2d ph2d_l vdd    10Meg
Rp_fast fast_l vdd    10Meg
Rp_sel1 sel1   vdd    10Meg
Rp_sel2 sel2   vdd    10Meg
Rp_sel3 sel3   vdd    10Meg
Rp_sel4 sel4   vdd    10Meg

.control
save v(vdd_sw) v(en) v(clk_g) v(xdut.xlogic.reset_b) v(ph1_l) v(ph1d_l) v(ph2_l) v(ph2d_l) v(fast_l)
+    v(sel1) v(sel2) v(sel3) v(sel4) v(xdut.xlogic.run) v(xdut.xlogic.count_0_)
+    v(xdut.xlogic.count_1_) v(xdut.xlogic.count_2_) v(xdut.xlogic.count_3_)

* A print step of 20 ps also keeps the first step after each clock
* breakpoint short. With 0.1 ns, ngspice stopped at some clock edges with
* 'timestep too small' at the 1 kOhm clock node, and with a 10 ns step
* limit it stopped at the release of the power-on reset.
tran 0.02n 12.65u 0 5n

* thresholds, wake times and rail levels
let half = 0.5 * v(vdd_sw)[0]
let tenth = 0.1 * v(vdd_sw)[0]
meas tran off_long when v(en)=$&half fall=1
meas tran on_long when v(en)=$&half rise=1
meas tran off_short when v(en)=$&half fall=2
meas tran on_short when v(en)=$&half rise=2
meas tran wake_long when v(xdut.xlogic.reset_b)=$&half rise=1
meas tran wake_short when v(xdut.xlogic.reset_b)=$&half rise=2
meas tran rail_short min v(vdd_sw) from=$&off_short to=$&on_short
let sleep_end = on_long - 0.1u
meas tran rail_sleep max v(vdd_sw) from=$&sleep_end to=$&on_long
meas tran rail_release find v(vdd_sw) at=$&wake_long

* Non-overlap runs from the last phase of one group below 10% of vdd to the
* first of the other above it, so no switch of either group conducts. The
* early-to-late delays, on opening and on closing, are taken at half supply.
let nonoverlap = 1
let early_late = 1
let close_order = 1
foreach wake 1 2
  if $wake = 1
    let start = wake_long
  else
    let start = wake_short
  end
  meas tran edge when v(clk_g)=$&half rise=4 td=$&start
  meas tran fall1 when v(ph1_l)=$&tenth fall=1 td=$&edge
  meas tran fall1d when v(ph1d_l)=$&tenth fall=1 td=$&edge
  meas tran fall2 when v(ph2_l)=$&tenth fall=1 td=$&edge
  meas tran fall2d when v(ph2d_l)=$&tenth fall=1 td=$&edge
  meas tran rise1 when v(ph1_l)=$&tenth rise=1 td=$&edge
  meas tran rise1d when v(ph1d_l)=$&tenth rise=1 td=$&edge
  meas tran rise2 when v(ph2_l)=$&tenth rise=1 td=$&edge
  meas tran rise2d when v(ph2d_l)=$&tenth rise=1 td=$&edge
  meas tran half1 when v(ph1_l)=$&half fall=1 td=$&edge
  meas tran half1d when v(ph1d_l)=$&half fall=1 td=$&edge
  meas tran half2 when v(ph2_l)=$&half fall=1 td=$&edge
  meas tran half2d when v(ph2d_l)=$&half fall=1 td=$&edge
  meas tran close1 when v(ph1_l)=$&half rise=1 td=$&edge
  meas tran close1d when v(ph1d_l)=$&half rise=1 td=$&edge
  meas tran close2 when v(ph2_l)=$&half rise=1 td=$&edge
  meas tran close2d when v(ph2d_l)=$&half rise=1 td=$&edge
  let gap_high = min(rise1, rise1d) - max(fall2, fall2d)
  let gap_low = min(rise2, rise2d) - max(fall1, fall1d)
  let nonoverlap = min(nonoverlap, min(gap_high, gap_low))
  let early_late = min(early_late, min(half1d - half1, half2d - half2))
  let close_order = min(close_order, min(close1d - close1, close2d - close2))

  * A failed meas keeps its value from the first wake, so every edge of
  * this wake must lie after its start.
  let stale = (edge lt start) + (fall1 lt edge) + (fall1d lt edge) + (fall2 lt edge) + (fall2d lt edge)
  let stale = stale + (rise1 lt edge) + (rise1d lt edge) + (rise2 lt edge) + (rise2d lt edge)
  let stale = stale + (half1 lt edge) + (half1d lt edge) + (half2 lt edge) + (half2d lt edge)
  let stale = stale + (close1 lt edge) + (close1d lt edge) + (close2 lt edge) + (close2d lt edge)
  if stale gt 0
    let nonoverlap = -1
    let early_late = -1
    let close_order = -1
  end
end

* fast sampled just before each rising clk_g crossing
let count = length(time) - 1
let clock_high = v(clk_g) gt half
let fast_high = v(fast_l) gt half
let rising = clock_high[1, count] * (1 - clock_high[0, count - 1])
let counted = rising * fast_high[0, count - 1]
let moment = time[1, count]
let in_long = (moment gt wake_long) * (moment lt off_short)
let in_short = moment gt wake_short
let fast_long = mean(counted * in_long) * count

* The short wake counts only if the long one left every flip-flop of the
* counter set before the short power-down.
let held = 1
foreach node run count_0_ count_1_ count_2_ count_3_
  meas tran lowest min v(xdut.xlogic.$node) from=7.15u to=7.25u
  let held = held * (lowest gt half)
end
let fast_short = mean(counted * in_short) * count * held

* every output while en is low, after 50 ns for the late phases to fall
let asleep = (time gt off_long + 50n) * (time lt on_long) + (time gt off_short + 50n) * (time lt on_short)
let peak = 0
foreach node ph1_l ph1d_l ph2_l ph2d_l fast_l sel1 sel2 sel3 sel4
  let peak = max(peak, vecmax(v($node) * asleep))
end
let pd_ok = peak lt 0.1

let nonoverlap_ns = nonoverlap * 1e9
let early_late_ns = early_late * 1e9
let close_order_ns = close_order * 1e9
let peak_mv = peak * 1e3
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_late_ns = $&early_late_ns"
echo "close_order_ns = $&close_order_ns"
echo "fast_cycles = $&fast_short"
echo "fast_cycles = $&fast_long"
echo "pd_ok = $&pd_ok"
echo "pd_peak_mv = $&peak_mv"
echo "rail_short_v = $&rail_short"
echo "rail_sleep_v = $&rail_sleep"
echo "rail_release_v = $&rail_release"
.endc
.end
