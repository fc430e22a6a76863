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
* The deck starts awake. Its first 1.8 us run the clock at 10 MHz, so the
* counter reaches its end count by counting. An .ic on the flip-flops served
* before, but the transient operating point that slow_cold needs drops it.
* The first power-down lasts 100 ns, too short for the rail to fall far, so
* the flip-flops hold that count until en resets them and only that reset
* can bring fast back. The second lets the rail collapse, so the flip-flops
* lose their state and come up under the power-on reset, which releases that
* wake. From 2 us the clock runs at 1 MHz, and every en edge falls in a low
* clock phase, where the gated clock of the top level keeps it.

Vdd     vdd    0      {vdd}

* clock and power-down through the enable block of the top level
Vclk    clk_s  0      PWL(
+       0n 0 1n {vdd} 50n {vdd} 51n 0  100n 0 101n {vdd} 150n {vdd} 151n 0  200n 0 201n {vdd} 250n {vdd} 251n 0
+       300n 0 301n {vdd} 350n {vdd} 351n 0  400n 0 401n {vdd} 450n {vdd} 451n 0  500n 0 501n {vdd} 550n {vdd} 551n 0
+       600n 0 601n {vdd} 650n {vdd} 651n 0  700n 0 701n {vdd} 750n {vdd} 751n 0  800n 0 801n {vdd} 850n {vdd} 851n 0
+       900n 0 901n {vdd} 950n {vdd} 951n 0  1000n 0 1001n {vdd} 1050n {vdd} 1051n 0  1100n 0 1101n {vdd} 1150n {vdd} 1151n 0
+       1200n 0 1201n {vdd} 1250n {vdd} 1251n 0  1300n 0 1301n {vdd} 1350n {vdd} 1351n 0  1400n 0 1401n {vdd} 1450n {vdd} 1451n 0
+       1500n 0 1501n {vdd} 1550n {vdd} 1551n 0  1600n 0 1601n {vdd} 1650n {vdd} 1651n 0  1700n 0 1701n {vdd} 1750n {vdd} 1751n 0
+       2u 0  2.001u {vdd}  2.5u {vdd}  2.501u 0  3u 0) r=2u
Rclk    clk_s  clk    1k
Cclk    clk    0      200f
Vpd     pd_s   0      PWL(0 0  2.55u 0  2.551u {vdd}  2.65u {vdd}  2.651u 0
+                         20.6u 0  20.601u {vdd}  21.6u {vdd}  21.601u 0)
Rpd     pd_s   pd     1k
Cpd     pd     0      200f
Xenable vdd    0      clk    pd     en     en_b   clk_g  enable

* test select stepped through every code in the short power-down
Vtest   test_s 0      {vdd}
Rtest   test_s test_en 1k
Vsel0   sel0_s 0      PWL(0 0  2.61u 0  2.611u {vdd}  2.62u {vdd}  2.621u 0  2.63u 0  2.631u {vdd})
Rsel0   sel0_s test_sel0 1k
Vsel1   sel1_s 0      PWL(0 0  2.62u 0  2.621u {vdd})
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
tran 0.02n 39.2u 0 5n

* thresholds, wake times and rail levels
let half = 0.5 * v(vdd_sw)[0]
let tenth = 0.1 * v(vdd_sw)[0]
meas tran off1 when v(en)=$&half fall=1
meas tran on1 when v(en)=$&half rise=1
meas tran off2 when v(en)=$&half fall=2
meas tran on2 when v(en)=$&half rise=2
meas tran wake1 when v(xdut.xlogic.reset_b)=$&half rise=1
meas tran wake2 when v(xdut.xlogic.reset_b)=$&half rise=2
meas tran rail_short min v(vdd_sw) from=$&off1 to=$&on1
let sleep_end = on2 - 0.1u
meas tran rail_sleep max v(vdd_sw) from=$&sleep_end to=$&on2
meas tran rail_release find v(vdd_sw) at=$&wake2

* Non-overlap runs from the last phase of one group below 10% of vdd to the
* first of the other above it, so no switch of either group conducts. The
* early-to-late delays, on opening and on closing, are taken at half supply.
let nonoverlap = 1
let early_late = 1
let close_order = 1
foreach wake 1 2
  if $wake = 1
    let start = wake1
  else
    let start = wake2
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
end

* fast sampled just before each rising clk_g crossing
let count = length(time) - 1
let clock_high = v(clk_g) gt half
let fast_high = v(fast_l) gt half
let rising = clock_high[1, count] * (1 - clock_high[0, count - 1])
let counted = rising * fast_high[0, count - 1]
let moment = time[1, count]
let in_wake1 = (moment gt wake1) * (moment lt off2)
let in_wake2 = moment gt wake2
let fast_cycles1 = mean(counted * in_wake1) * count

* The first wake counts only if the burst left every flip-flop of the
* counter set before the first power-down.
let held = 1
foreach node run count_0_ count_1_ count_2_ count_3_
  meas tran lowest min v(xdut.xlogic.$node) from=2.0u to=2.5u
  let held = held * (lowest gt half)
end
let fast_cycles1 = fast_cycles1 * held
let fast_cycles2 = mean(counted * in_wake2) * count

* every output while en is low, after 50 ns for the late phases to fall
let asleep = (time gt off1 + 50n) * (time lt on1) + (time gt off2 + 50n) * (time lt on2)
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
echo "fast_cycles = $&fast_cycles1"
echo "fast_cycles = $&fast_cycles2"
echo "pd_ok = $&pd_ok"
echo "pd_peak_mv = $&peak_mv"
echo "rail_short_v = $&rail_short"
echo "rail_sleep_v = $&rail_sleep"
echo "rail_release_v = $&rail_release"
.endc
.end
