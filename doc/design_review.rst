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
     - The settle counter holds fast for 15 cycles and bypasses each
       214 kOhm RC resistor with a 77 kOhm path; rppd resistors.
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
     - Eight delay cells in the phase generator; the mismatch row is judged on
       the mirror alone; the rate of one whole-circuit run is measured.
     - README, simulation rate and CI wall time
   * - R9
     - The virtual-ground sampling term grows quickly below Cx = 15 pF.
     - minor
     - Cx is 14.7 pF.
     - model_terms bench (model_sampling), which reads 0.73, 0.92 and
       0.54% against the 0.5% budget line and is on the pending list

2. Points left to the sizing run
--------------------------------

Two points were left open by the review and are checked by the sizing
scripts on the drawn devices (``python3 -m sizing.headroom``).

.. list-table::
   :header-rows: 1

   * - Point
     - Result at slow_cold
   * - PMOS input pair drain headroom at 0 V common mode (W/L 7/10, bulk at vdd)
     - 185 mV above VDsat against 50 mV required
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

4. Review of the first cut
--------------------------

The netlists and benches of the first cut were read again, and the points
that a number decides were run in small decks or single ``signoff sim``
runs. The table lists each finding, its failing case and the fix now in the
netlists. The covering rows run in ``signoff run signoff/pudscbias.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The start-up released once the diode carried about 0.5 uA (0.49 to
       0.70 uA over the crossings), above the 0.45 uA of a 0.5 MHz clock. A
       block-level wake deck at ff, -20 C, 1.26 V, bcs and 0.5 MHz locked at
       1.355 uA against 0.452 uA.
     - blocks the clock range of the model
     - The start-up holds on only while an eighth-size replica of the
       follower, source at vss, carries less than a 6 to 15 nA reference, a
       condition that its pull on d cannot create. The pull on d is weak and
       stops once the diode carries about 0.4 uA; an injector lifts gn off
       vss while the follower is off. The same deck then read 0.4512 uA.
     - release bench (startup_release) at every corner and at -20 and
       85 C; whole circuit at 0.5 and 2 MHz in ``make crossings``
   * - C2
     - The wake and startup benches judged settling against their own final
       value, so outputs stuck at 1.68 uA read settle_us = 0.
     - blocks the meaning of wake and startup
     - Both benches write Vref·fck·C of a replica capacitor beside the
       outputs, the post-processing prints final_error_pct and refuses the
       settle figure beyond 3%, and both print x_min_v.
     - wake_final and startup_final at every corner; unit test of the stuck
       case
   * - C3
     - The early phase was the AND of start and late phase, so ph2d closed
       0.15 to 0.20 ns before ph2 and drove the floating bottom plate to
       -0.47 V every cycle (0.32% of C·Vref from vss at fast_hot).
     - risks accuracy, injects into the substrate
     - The start gates drive ph1 and ph2, two delay cells make ph1d and
       ph2d, and each start gate waits for the other group's late phase
       through two more delay cells. Xs_x is as wide as Xs_top, because with
       the order right the plate still dipped to -0.297 V at fast_hot.
     - close_order, nonoverlap and early_late in the phases bench;
       bottom_plate in the output bench
   * - C4
     - The phases rows ran on a source for vdd_sw and a PWL for ready, so
       phases_powerdown passed with every clamp of the sleep block deleted.
     - blocks the meaning of phases_powerdown and fast_count
     - The phases bench runs the enable and sleep blocks with 10 MOhm
       leakage stand-ins on every output line. With the clamps deleted
       (scratch copy, fast_hot) pd_ok read 0 with a 283 mV peak. fast_us of
       the wake and startup records is judged as a row.
     - phases bench; wake_fast and startup_fast
   * - C5
     - On wake the outputs reached 2.4 uA, 140% above their final value.
     - minor
     - The weak pull on d no longer drags d and vbp below their final
       values. peak_ratio is stated in the README's results.
     - wake bench (peak_ratio)
   * - C6
     - Under the kit's mismatch models the OTA's input offset read 6.8 mV
       sigma, 6.1 mV of it from the NMOS mirror load, so mean plus three
       sigma of the output error reached 4.75%. Its systematic offset of
       -1.7 mV was above the 0.2% budget line.
     - risks accuracy on silicon
     - Input pair 7/10 in moderate inversion, mirror 6/10, second stage
       9/10 so b sits at a, 7.6 pF Miller capacitor with a 77 kOhm rppd
       zero resistor, thick-oxide power-down of b. 1.21 mV sigma and under
       0.1 mV of systematic offset in the offset bench.
     - offset bench (accuracy_mismatch, 30 samples); loop bench
   * - C7
     - Thin-oxide power-down devices on d, f1 and vbp leaked 0.19 nA each
       into the filter at fast_hot, 0.4% of output current in all.
     - minor
     - Thick-oxide devices.
     - output bench at fast_hot
   * - C8
     - The planted mirror fault was caught only by function_typical, which
       reran a 32 us whole-circuit transient in CI.
     - risks CI time
     - An operating point of the mirror on a copy of the cascoded diode,
       fed through the filter resistors, judged on each output's ratio.
     - ratio bench (mirror_ratio); the planted fault
   * - C9
     - With the filter left schematic, the extracted ripple row was judged
       on schematic nodes. vbp carries about 3.7 pF behind 306 kOhm, and
       1 fF from a phase line to vbp moves the outputs by 0.55% peak to
       peak, so 2.5 fF of layout coupling would fail the 2% row unseen.
     - risks ripple on silicon
     - The whole core is drawn (layout/core.py), filter and power-down
       devices included, and every bench simulates it extracted. Switched
       lines and the filter nodes never share a band of tracks without a
       vss track between them, the phase lines run only in the channel
       above the switches, and the filter capacitors lie under vdd plates.
       The extracted netlist holds no capacitance from a phase line to
       vbp, f1 or tail, and 0.034 fF from fast_b to vbp.
     - DRC, LVS and extraction in ``signoff run signoff/core.toml``; ripple,
       accuracy and line on the extracted core
   * - C10
     - The ideal formula alone lies within 0.46% of the transistors at a
       50% clock, so the model row cannot fail on its sum, and a model fed
       from block runs of the same netlist follows a circuit fault. The
       sampling of x, about 0.5% per 5% of duty, needs the closed loop.
     - risks model
     - The block runs include the core in closed loop with its phases from
       sources, at duties 0.45, 0.5 and 0.55. Each term of the model is
       printed and held to its line of the error budget by a row of its
       own, and the model is compared with the transistors at 0.5, 1 and
       2 MHz and at both duty ends in make sweep.
     - model and model_terms benches; the planted faults
       second_stage_width and ota_pair_width (row model_ota)

5. Review of the drawn core and the model
-----------------------------------------

The drawn core, the model, the logic and the datasheet were read again, and
the points that a number decides were run as single ``signoff sim`` runs and
scratch decks. The rows that matter most to the readout then rested on parts
that were not drawn. The table lists each finding, its failing case and
the fix now in the netlists and layouts. The covering rows run in
``signoff run signoff/pudscbias.toml``. The figures of a failing case come
from those single runs and not from sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - vbp left the drawn core for about 200 um of schematic route with
       capacitance to vss only, and the mirror end carried about 1 pF of
       gates behind 30 ohm. The output bench at fast_hot with 2 fF from ph2
       onto vbp at the mirror end read ripple 8.25% against 2%, and 0.82%
       without it.
     - blocks ripple on silicon
     - The mirror, the start-up and the route of d and vbp are drawn in one
       block (layout/analog.py), shielded by vss, and extracted in every
       whole-circuit bench. Its extraction holds no capacitance from a
       phase line to vbp or d. The last filter capacitor (Xc2) sits in the
       mirror at the source gates. With it there, 2 fF from ph2 read 6.4%
       and 1 fF 3.4% at fast_hot, so the row holds a stand-in of 0.25 fF,
       about three times the largest coupling of any switched line to vbp
       in the extraction (0.09 fF from en). It reads
       1.09% in the CI run of commit
       e92af01.
     - ripple_coupled (output bench at fast_hot with 0.25 fF from ph2 to
       vbp); DRC, LVS and extraction in ``signoff run signoff/analog.toml``
   * - D2
     - The offset bench held x with a DC resistor, so its error left out the
       sampling, averaging and injection terms. The switched circuit read
       +0.49% at duty 0.5 and +1.04% at duty 0.45 against -0.17% on the
       resistor, and the shifted statistic reached 2.83% against 3%.
     - risks accuracy
     - Each sample's operating point is taken with the resistor, which a
       bench switch then lets go, and the same sample runs switched for
       12 clock periods at duty 0.45 and at 0.55. Its worst output over
       both records is the figure. The drift between the last two windows
       of two periods is held to 0.1% in every sample. The statistic then
       reads 3.47% in the CI run of commit
       e92af01 and stands open on signoff/pending, because the records at
       duty 0.45 carry the sampling term that the resistor left out. A
       third plate on Cx met the row in three recorded attempts only at the
       cost of the wake's margin (doc/failures.rst, note 32).
     - offset bench (accuracy_mismatch and accuracy_mismatch_drift,
       30 samples)
   * - D3
     - The line windows at slow_cold (23 to 28 us and 43 to 48 us) read
       -0.116%, while a record with the supply held at 1.14 V already moved
       -0.137% between them, so the figure measured the wake's tail.
     - minor, false figure
     - The line bench starts from the balanced loop at 1.14 V, so both of
       its windows sit on settled states, and it prints its drift at 1.14 V
       and at 1.26 V. The figure reads 0.022,
       0.026 and 0.015% in the CI run of
       commit e92af01.
     - line bench (line and its drift row)
   * - D4
     - pd fell on a rising clock edge, which is the best phase at typical and
       fast_hot. A later pd delays fast by up to one period, and the wake at
       slow_cold read 19 us against 20.
     - risks wake
     - The wake bench first measures the power-on reset's delay at its
       corner, then releases pd so that the reset lets go 20 ns after a
       falling clock edge, which costs the counter one whole period. Four
       attempts to shorten the wake at slow_cold reached 18.45 us at best,
       and the stronger pull on d that gave most of that raised the peak
       ratio at fast_hot from 1.23 to 1.53 (doc/failures.rst, note 30), so
       the aim of 3 us of margin stays open.
     - wake bench (wake, wake_final, wake_fast, wake_margin)
   * - D5
     - The core's diode and the mirror's source devices sat about 200 um
       apart, with different neighbours and a gradient between them, while
       every output's accuracy rests on their ratio.
     - risks accuracy on silicon
     - The diode and its cascode moved into the mirror. The diode and the
       four source devices form one row, each drawn as two halves in the
       order S1 S2 D S3 S4 S4 S3 D S2 S1 with a dummy at each end, so all
       five share their centroid. The cascode of the diode sits in the row
       of the output cascodes.
     - mirror_ratio; mirror_alone_ratio in
       ``signoff run signoff/mirror.toml``; accuracy on the extracted block
   * - D6
     - bottom_plate was judged over the last five cycles of the output bench,
       while x reached -0.27 V on the start-up at slow_cold. model_injection
       read +0.046% against its 0.05% line, inside the 0.03% spread of the
       solver (doc/failures.rst, note 22).
     - minor
     - The lowest bottom-plate voltage is judged over the whole wake and
       start-up records too. On the start-up it reads -0.329 V and stands
       open on signoff/pending, after three clamps of x kept the follower
       off (doc/failures.rst, note 31). The spread of the injection row was
       the start-up pulling d in the switch deck, which now holds d at its
       loop average and resolves about 0.001%. The row then reads +0.0545%
       at typical, from the wiring across C in the extraction, and stands
       open on signoff/pending (note 33).
     - bottom_plate_wake and bottom_plate_startup; the datasheet's model
       section
