.. ----------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

Crossing runs
=============

1. Corners
----------

The locked corners pair slow devices with cold, low supply and slow
passives, and fast devices with hot, high supply and fast passives. The
crossings below take five of the other combinations that the
specification's ranges allow. Slow devices at 85 C are not among them.
They are defined in benches/crossings.toml, which shares the
bench list of the sign-off configuration, and ``make crossings`` runs them
outside CI. Every figure on this page but the last table of section 2 comes
from the schematic netlists of commit bfb196d, run by ``make crossings`` on 2026-12-24 (67 minutes on one
to two cores).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.14 V
     - -20 C
     - typical
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - typical
   * - ff_cold_high
     - ff
     - 1.26 V
     - -20 C
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

2. Block benches
----------------

Each block's shortest bench ran once at each crossing. The table gives the
figure that its row judges at the locked corners, with that row's limit.
The phases bench at the first four crossings was run again with a
configuration of its own name, because the run folder of ``make
crossings`` kept only the last corner and its summary line cut pd_ok off.
The Makefile has since been changed to keep every printed figure of every
run; that version has not been run in full.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - loop, phase margin (stability, 55 deg at least)
     - 82.6 deg
     - 76.4 deg
     - 78.7 deg
     - 77.7 deg
     - 80.8 deg
   * - loop, crossover
     - 134 to 139 kHz
     - 102 to 106 kHz
     - 137 to 142 kHz
     - 137 to 142 kHz
     - 100 to 103 kHz
   * - release (startup_release, 0.15 uA at most)
     - 0.032 uA
     - 0.055 uA
     - 0.074 uA
     - 0.032 uA
     - 0.078 uA
   * - ratio (mirror_ratio, 0.3% at most)
     - 0.045%
     - 0.201%
     - 0.147%
     - 0.041%
     - 0.215%
   * - testpad at vpad 0.9 V (pad_match, stretch, 1% at most)
     - 0.005%
     - 0.178%
     - 0.010%
     - 0.005%
     - 0.086%
   * - testpad, highest matching pad voltage
     - 0.987 V
     - 0.948 V
     - 1.106 V
     - 0.987 V
     - 1.068 V
   * - phases, nonoverlap (0.5 ns at least)
     - 1.038 ns
     - 0.848 ns
     - 0.620 ns
     - 1.040 ns
     - 0.730 ns
   * - phases, early_late and close_order (0.3 ns at least)
     - 1.129, 1.164 ns
     - 0.939, 0.960 ns
     - 0.680, 0.707 ns
     - 1.130, 1.169 ns
     - 0.818, 0.830 ns
   * - phases, fast_count (exactly 15), both wakes
     - 15, 15
     - 15, 15
     - 15, 15
     - 15, 15
     - 15, 15
   * - phases, phases_powerdown (peak with en low)
     - yes (17.0 mV)
     - yes (15.1 mV)
     - yes (15.8 mV)
     - yes (17.2 mV)
     - yes (16.6 mV)

Every block meets its rows at every crossing. The non-overlap is smallest
at ff_cold_high (0.62 ns), where the delay cells are fastest.

Once the core was drawn, the loop bench ran again at each crossing with the
extracted core (``signoff sim benches/crossings.toml loop --corner NAME``,
layout of commit 10fba65). The worse of the two switch states is
given in the table.

.. list-table::
   :header-rows: 1

   * - Bench (row, limit)
     - ss_cold_low
     - ff_hot_low
     - ff_cold_high
     - ss_bcs
     - ff_wcs
   * - loop, phase margin, extracted core (stability, 55 deg at least)
     - 81.7 deg
     - 75.1 deg
     - 77.7 deg
     - 76.7 deg
     - 79.8 deg

3. Whole circuit at 0.5 and 2 MHz
---------------------------------

The output bench ran at a 0.5 and a 2 MHz clock, at typical and at
ff_cold_high, the crossing where the start-up of the first cut held the
outputs at 1.40 uA against 0.45 uA. Its record is 30 clock periods or
30 us after release, whichever is longer. The error is each output against
Vref·fck·C of the replica capacitor at that corner.

.. list-table::
   :header-rows: 1

   * - Corner and clock
     - Output
     - Error
     - Ripple, peak to peak
     - Supply current
     - Lowest bottom plate
   * - typical, 0.5 MHz
     - 0.5031 uA
     - 0.31%
     - 2.07%
     - 4.71 uA
     - -0.193 V
   * - typical, 2 MHz
     - 2.0121 uA
     - 0.29%
     - 0.16%
     - 17.6 uA
     - -0.193 V
   * - ff_cold_high, 0.5 MHz
     - 0.4527 uA
     - 0.25%
     - 3.53%
     - 4.49 uA
     - -0.205 V
   * - ff_cold_high, 2 MHz
     - 1.812 uA
     - 0.33%
     - 0.29%
     - 16.5 uA
     - -0.205 V

The start-up lets go at both clocks, and the current follows Vref·fck·C
within 0.33%. At 0.5 MHz the ripple exceeds 2%, because the filter poles do
not scale with the clock. The ripple row holds at the specification's
1 MHz, so this is recorded here and not listed as open; a readout run at
0.5 MHz sees up to 3.5% of clock ripple on its bias.
