phases: non-overlap, early-to-late delay, settle count and power-down of the phase logic
* ------------------------------------------------------------------------------
* phases.sp   phase logic alone, two wakes from power-down
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/phases.spice
.include ../spice/enable.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The first wake is released by ready, 0.5 us after en as the power-on reset
* does, the second by en alone with ready held high. Every en edge falls in a
* low clock phase, where the gated clock of the top level keeps it.

* supplies
Vdd     vdd    0      {vdd}
Vsw     vdd_sw 0      {vdd}

* clock and power-down through the enable block of the top level
Vclk    clk_s  0      PULSE(0 {vdd} 0 1n 1n 499n 1u)
Rclk    clk_s  clk    1k
Cclk    clk    0      200f
Vpd     pd_s   0      PWL(0 {vdd}  1.7u {vdd}  1.701u 0  16.7u 0  16.701u {vdd}  19.7u {vdd}  19.701u 0)
Rpd     pd_s   pd     1k
Cpd     pd     0      200f
Xenable vdd    0      clk    pd     en     en_b   clk_g  enable

* wake control
Vready  rdy_s  0      PWL(0 0  2.2u 0  2.201u {vdd})
Rready  rdy_s  ready  1k

* test select stepped through every code while en is low
Vtest   test_s 0      {vdd}
Rtest   test_s test_en 1k
Vsel0   sel0_s 0      PWL(0 0  0.3u 0  0.301u {vdd}  0.6u {vdd}  0.601u 0  0.9u 0  0.901u {vdd})
Rsel0   sel0_s test_sel0 1k
Vsel1   sel1_s 0      PWL(0 0  0.6u 0  0.601u {vdd})
Rsel1   sel1_s test_sel1 1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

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

* The release flop and the counter start at the end count (run, q3 and q2 set,
* fast low), so fast can only come back through the reset.
.ic v(xdut.xrelease.net5)={vdd} v(xdut.xrelease.net6)=0
.ic v(xdut.xbit0.net5)=0 v(xdut.xbit1.net5)=0 v(xdut.xbit2.net5)={vdd} v(xdut.xbit3.net5)={vdd}
.ic v(xdut.xbit0.net6)={vdd} v(xdut.xbit1.net6)={vdd} v(xdut.xbit2.net6)=0 v(xdut.xbit3.net6)=0

.control
save v(vdd_sw) v(en) v(clk_g) v(xdut.reset_b) v(ph1_l) v(ph1d_l) v(ph2_l) v(ph2d_l) v(fast_l)
+    v(sel1) v(sel2) v(sel3) v(sel4)

* A print step of 20 ps also keeps the first step after each clock
* breakpoint short. With 0.1 ns, ngspice stopped at some clock edges with
* 'timestep too small' at the 1 kOhm clock node.
tran 0.02n 34.2u 0 10n

* thresholds and wake times
let half = 0.5 * v(vdd_sw)[0]
let tenth = 0.1 * v(vdd_sw)[0]
meas tran on1 when v(en)=$&half rise=1
meas tran off1 when v(en)=$&half fall=1
meas tran on2 when v(en)=$&half rise=2
meas tran wake1 when v(xdut.reset_b)=$&half rise=1
meas tran wake2 when v(xdut.reset_b)=$&half rise=2

* Non-overlap runs from the last phase of one group below 10% of vdd to the
* first of the other above it, so no switch of either group conducts. The
* early-to-late delay is taken at half supply.
let nonoverlap = 1
let early_late = 1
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
  let gap_high = min(rise1, rise1d) - max(fall2, fall2d)
  let gap_low = min(rise2, rise2d) - max(fall1, fall1d)
  let nonoverlap = min(nonoverlap, min(gap_high, gap_low))
  let early_late = min(early_late, min(half1d - half1, half2d - half2))
end

* fast sampled just before each rising clk_g crossing
let count = length(time) - 1
let clock_high = v(clk_g) gt half
let fast_high = v(fast_l) gt half
let rising = clock_high[1, count] * (1 - clock_high[0, count - 1])
let counted = rising * fast_high[0, count - 1]
let moment = time[1, count]
let in_wake1 = (moment gt wake1) * (moment lt off1)
let in_wake2 = moment gt wake2
let fast_cycles1 = mean(counted * in_wake1) * count
let fast_cycles2 = mean(counted * in_wake2) * count

* every output while en is low, after 50 ns for the late phases to fall
let asleep = (time lt on1) + (time gt off1 + 50n) * (time lt on2)
let peak = 0
foreach node ph1_l ph1d_l ph2_l ph2d_l fast_l sel1 sel2 sel3 sel4
  let peak = max(peak, vecmax(v($node) * asleep))
end
let pd_ok = peak lt 0.1

let nonoverlap_ns = nonoverlap * 1e9
let early_late_ns = early_late * 1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_late_ns = $&early_late_ns"
echo "fast_cycles = $&fast_cycles1"
echo "fast_cycles = $&fast_cycles2"
echo "pd_ok = $&pd_ok"
.endc
.end
