.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ----------------------------------------------------------------------------

Design review
=============

1. Findings of the plan review
------------------------------

The plan of the bias generator was read for faults in ordinary operation, in
limits and mode changes, and in its budgets. The table lists each finding
with its failing case, its severity, the fix in the circuit and the bench or
run that covers it. A bench named here is listed in the sign-off
configuration and runs at every corner of its row unless the row names
fewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The diode turns the follower's 150% ripple into a voltage through a
       concave law, so the filtered vbp returns the current of the mean
       voltage and every output reads 4 to 10% low.
     - blocks accuracy
     - Cd from d to vdd (13.9 pF) takes the ripple before the diode.
     - output bench, error_pct and iout_ua
   * - R2
     - With the switches static the capacitor is open at DC, so the loop bench
       finds the circuit off.
     - blocks stability
     - The loop bench loads x with 1/(fck·C) to a source at -vref and runs
       with ph1 closed and with ph2 closed.
     - loop bench, phase_margin_deg
   * - R3
     - The atest stack has no headroom with the pad at 0.9 V at slow_cold.
     - risks pad_match
     - Source devices near gm/ID 13.5, test cascodes twice the output
       cascode on their own bias.
     - testpad bench at vpad 0.3 and 0.9 V
   * - R4
     - Three filter poles cannot settle within the wake limit.
     - blocks wake
     - The settle counter holds fast for 12 cycles and bypasses each RC
       resistor with a quarter of its value; rppd resistors.
     - wake bench, ripple_pct at fast_hot in the output bench
   * - R5
     - vcas at vdd in power-down turns off the diode's cascode, so d and x
       collapse on wake.
     - blocks wake
     - vcas is pulled to vss in power-down; the outputs are off through their
       cascode gates and vbp at vdd.
     - wake bench (peak_ratio), powerdown bench
   * - R6
     - Start-up and OTA tail waiting for the filtered vbp leave gn high and x
       at 0.5 V.
     - risks wake
     - The startup senses the unfiltered d and pulls d directly; the OTA tail
       is biased from d through one short RC section.
     - wake and startup benches (x_max_v, gn_max_v)
   * - R7
     - A thin-oxide header and a wrong leakage corner make power-down exceed
       10 nA.
     - risks powerdown
     - Thick-oxide header with rail discharge, always-on gates of
       thick-oxide devices, thick-oxide cascodes off in power-down.
     - powerdown bench at fast_hot
   * - R8
     - The CI time rests on an unmeasured simulation rate.
     - risks CI time
     - Few delay cells in the phase generator; the mismatch row is judged on
       the mirror alone; the rate of one whole-circuit run is measured.
     - README, simulation rate and CI wall time
   * - R9
     - The virtual-ground sampling term grows quickly below Cx = 15 pF.
     - minor
     - Cx is 14.7 pF.
     - output bench; the model bench is not built yet

2. Points left to the sizing run
--------------------------------

Two points were left open by the review and are checked by the sizing
scripts on the drawn devices (``python3 -m sizing.headroom``).

.. list-table::
   :header-rows: 1

   * - Point
     - Result at slow_cold
   * - PMOS input pair drain headroom at 0 V common mode (W/L 1/10, bulk at vdd)
     - 129 mV above VDsat against 50 mV required
   * - vref switch overdrive (W/L 2/0.13, 2.5 pF)
     - 6.0 kOhm, settles 3.25 times inside the 450 ns window

3. Second review of the plan
----------------------------

Three further cases were raised against the plan. Each is kept in the table
below with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Cd is charged only through the switched capacitor, so d needs about
       9 us to reach the diode threshold and wake exceeds 20 us.
     - The startup pulls d itself towards vss until a quarter-size replica
       of the diode carries current, so the charge of Cd never passes
       through x. A switch from d to vbp, on while the pull is on, brings
       the filter capacitors down with it.
     - wake and startup benches
   * - 2
     - The settle counter's reset is released by en while vdd_sw still ramps,
       so the flip-flops start in a random state and fast may be skipped.
     - A power-on reset in the sleep block senses vdd_sw and holds the
       counter in reset until the rail is up; the rail is discharged in
       power-down so the reset fires on every wake.
     - phases bench (fast_count), flip-flops forced to the end count
       before each release; wake bench (fast_us)
   * - 3
     - The output current depends on the clock duty cycle, which was not
       specified.
     - The accepted duty cycle at clk is 45 to 55%, and the output bench
       runs at both ends.
     - output bench at duty 0.45 and 0.55

The power-on reset adds the port ready to the phases block, beyond the
port list of the architecture's block table. A release flip-flop in phases
takes the release on a falling clock edge, so a release close to a rising
edge cannot lengthen or shorten the count.
