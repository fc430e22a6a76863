.. ----------------------------------------------------------------------------
.. datasheet.rst   datasheet of the pudscbias bias generator
.. ----------------------------------------------------------------------------

pudscbias switched-capacitor bias generator
===========================================

1. Description
--------------

pudscbias delivers four sourcing currents of 1.0 uA for the switched-capacitor
readout of an imaging sensor in IHP SG13G2 at 1.2 V. Each output is set by
I = Vref·fck·C, where C is a 2.0 pF MIM capacitor switched as a
parasitic-insensitive resistor at the readout's own clock, so the bias tracks
the readout's capacitors and clock rather than a poly resistor whose sheet
resistance spreads by 20%. A power-down pin stops the clock at its first gate
and removes the logic rail, so the block can be duty-cycled between frames.

In normal operation the switched capacitor takes the charge C·Vref from the
virtual ground x every clock cycle. A two-stage Miller OTA with PMOS inputs
holds x at 0 V through an NMOS follower, whose current returns through a
cascoded PMOS diode at d. Cd on d absorbs the clock ripple before the diode,
two RC sections filter d to vbp, and a wide-swing cascoded mirror copies the
diode current to the four outputs and to the test pad. The diode lies in the
mirror, in one array with the four source devices, and the last filter
capacitor sits at their gates, so the line from the core carries d and vbp
between vss shields. The bottom-plate
switches take the early phases ph1 and ph2 straight from the start gates of
the phase generator, and the top-plate switches take the late phases ph1d and
ph2d two delay cells later, so the bottom plate is always switched first and
the top-plate charge injection is not sampled.

On wake the start-up pulls d towards the diode's operating point and lifts
the OTA's output off vss until a replica of the follower carries current. The
phase logic then holds fast for 15 clock cycles, which puts a 77 kOhm path
across each 214 kOhm resistor of the RC sections while the loop settles.

::

   clk, pd ──► enable (always on) ──► sleep (header, clamps, power-on reset) ──► vdd_sw
                    │ en, clk_g                                                   │
   test_en, test_sel ───────────────► phases (ph1 ph1d ph2 ph2d, fast, sel1..4) ◄─┘
                                           │
   vref ──► core: switched C ─► x ─► OTA ─► gn ─► follower ─► d (Cd) ─► RC ─► RC ─► vbp
                 ▲                          ▲                 │                           │
                 │                          │                 └──► mirror: diode ◄────────┘ (Xc2 at the gates)
                 │                          │                      and four sources in one array ──► iout1..4, atest
                 └── startup (senses a follower replica, pulls d, lifts gn until the follower conducts)

2. Ports
--------

The top level is the subcircuit ``pudscbias`` in spice/pudscbias.spice. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground
   * - vref
     - input
     - reference voltage, 0.5 V, supplying about Vref·fck·C as one charge
       packet a clock cycle
   * - clk
     - input
     - clock, 1 MHz, duty cycle 45 to 55%
   * - pd
     - input
     - power-down, high stops the clock and every current
   * - test_en, test_sel0, test_sel1
     - input
     - test mode, routes output test_sel + 1 to atest (section 7)
   * - iout1 to iout4
     - output
     - 1.0 uA sourcing outputs, load held at 0.6 V
   * - atest
     - output
     - test current to the analog pad cell

3. Operating conditions
-----------------------

The block is specified over the conditions below. Every figure of section 4 is
judged at the three corners of the second table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Nominal
   * - supply vdd
     - 1.14 to 1.26 V
     - 1.2 V
   * - temperature
     - -20 to 85 C
     - 27 C
   * - reference vref
     - 0.5 V
     - 0.5 V
   * - clock fck
     - 1 MHz at every corner, 0.5 to 2 MHz in the model
     - 1 MHz
   * - clock duty cycle
     - 45 to 55%
     - 50%
   * - output load voltage
     - 0.6 V
     - 0.6 V
   * - test pad voltage
     - 0.3 to 0.9 V
     - 0.6 V
   * - vref source
     - 100 Ohm with 10 pF at the pin
     - 100 Ohm

A source resistance R lowers every output by about R·fck·C, 0.2% per kOhm,
worked out from the charge packet and not simulated.

The locked corners are listed in the next table. Five crossings of the
ranges, none with slow devices at 85 C, are run outside CI with the block
benches, and one of them (ff_cold_high) with the whole circuit at 0.5 and
2 MHz; they are reported in the crossing runs document.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors, bipolars
     - Pad supply
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
     - 3.3 V
   * - slow_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
     - 3.0 V
   * - fast_hot
     - ff
     - 1.26 V
     - 85 C
     - bcs
     - 3.6 V

4. Electrical characteristics
-----------------------------

Every figure in this section comes from the clean-clone CI run of commit
68e4518 (``.ci/run`` with an empty HOME, 2026-12-25, about 2,337 s on eight
cores), in which ``signoff run signoff/pudscbias.toml`` ended SIGNOFF OPEN
with the rows of signoff/pending open and the configurations of the core,
the mirror, the start-up and the analog block ended SIGNOFF PASS. Every
whole-circuit figure comes from the analog block (core, start-up, mirror and
their route) as extracted from its layout, with the enable, sleep and phases
blocks and the pad cell as schematics. The phase logic is the netlist that
the stock flow routed (section 7). Benches of the mirror or the start-up
alone simulate their schematics in this run, and their own configurations
run them on the extracted blocks. The accuracy rows are judged with nominal
devices. The output, line and model records start from the balanced loop
with the settle counter preset, and each prints its drift into its last
window, which its own row holds.

The rows of the specification are listed first.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 13 13 12

   * - Row
     - Netlist
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - function_typical, each output
     - extracted analog
     - 0.97 to 1.03 uA
     - 1.01 uA
     - not judged
     - not judged
   * - accuracy, worst output against the corner's Vref·fck·C
     - extracted analog
     - 3% at most
     - 0.457%
     - 0.590%
     - 0.160%
   * - line, 1.14 to 1.26 V
     - extracted analog
     - 1% at most
     - 0.020%
     - 0.026%
     - 0.013%
   * - ripple, peak to peak over the mean
     - extracted analog
     - 2% at most
     - 0.847%
     - 0.847%
     - 0.831%
   * - wake, pd falling at its worst phase to within 1%
     - extracted analog
     - 20 us at most
     - 17.0 us
     - 18.0 us
     - 17.0 us
   * - supply
     - extracted analog
     - 20 uA at most
     - 9.12 uA
     - not judged
     - not judged
   * - powerdown
     - extracted analog
     - 10 nA at most
     - not judged
     - not judged
     - 4.34 nA
   * - stability, phase margin, worse switch state
     - extracted analog
     - 55 deg at least
     - 78.5 deg
     - 86.4 deg
     - 70.2 deg
   * - startup, end of the supply ramp to within 1%
     - extracted analog
     - 50 us at most
     - 17.0 us
     - 19.0 us
     - 14.0 us
   * - model, model against transistors at 1 MHz
     - model, extracted analog
     - 1% at most
     - 0.040%
     - 0.071%
     - 0.038%

The project's own rows follow. They hold the budgets of the design and the
conditions that the specification's rows rest on.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 13 13 12

   * - Row
     - Netlist
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - mismatch, branch sigma of 30 samples
     - schematic
     - 1.5% at most
     - 0.629%
     - not judged
     - not judged
   * - pad_match (stretch), vpad 0.3 / 0.9 V
     - schematic
     - 1% at most
     - 0.011 / 0.029%
     - 0.059 / 0.0050%
     - 0.265 / 0.086%
   * - accuracy_duty, clk duty 45% / 55%
     - extracted analog
     - 3% at most
     - 1.01 / 0.160%
     - 1.11 / 0.0031%
     - 0.737 / 0.464%
   * - accuracy_mismatch, mean plus 3 sigma of 30 samples, switched at duty 0.45 and 0.55 (open)
     - extracted analog
     - 3% at most
     - 3.47%
     - not judged
     - not judged
   * - ripple_coupled, 0.25 fF from ph2 onto vbp
     - extracted analog
     - 2% at most
     - not judged
     - not judged
     - 1.09%
   * - wake_final, settled current after wake
     - extracted analog
     - 3% at most
     - 0.505%
     - 0.673%
     - 0.200%
   * - wake_margin, wake with 3 us of margin (open)
     - extracted analog
     - 17 us at most
     - 17.0 us
     - 18.0 us
     - 17.0 us
   * - startup_final, settled current after the ramp
     - extracted analog
     - 3% at most
     - 0.496%
     - 0.740%
     - 0.175%
   * - wake_fast, fast after wake
     - extracted analog
     - 14 to 15.5 us
     - 14.5 us
     - 14.5 us
     - 14.5 us
   * - startup_fast, fast after the ramp
     - extracted analog
     - 14 to 15.5 us
     - 14.5 us
     - 14.5 us
     - 14.5 us
   * - bottom_plate, lowest voltage in normal operation
     - extracted analog
     - -0.3 V at least
     - -0.166 V
     - -0.141 V
     - -0.187 V
   * - bottom_plate_wake, over the wake record
     - extracted analog
     - -0.3 V at least
     - -0.244 V
     - -0.256 V
     - -0.241 V
   * - bottom_plate_startup, over the start-up record (open)
     - extracted analog
     - -0.3 V at least
     - -0.329 V
     - -0.329 V
     - -0.286 V
   * - startup_release, at -20 / 85 C
     - schematic
     - 0.15 uA at most
     - 0.050 / 0.055 uA
     - 0.032 / 0.039 uA
     - 0.074 / 0.078 uA
   * - mirror_ratio, each output against the diode
     - schematic
     - 0.3% at most
     - 0.024%
     - 0.0078%
     - 0.094%
   * - nonoverlap
     - schematic, routed logic
     - 0.5 ns at least
     - 0.855 ns
     - 1.05 ns
     - 0.740 ns
   * - early_late
     - schematic, routed logic
     - 0.3 ns at least
     - 0.930 ns
     - 1.13 ns
     - 0.819 ns
   * - close_order
     - schematic, routed logic
     - 0.3 ns at least
     - 0.960 ns
     - 1.17 ns
     - 0.840 ns
   * - fast_count, both wakes
     - schematic, routed logic
     - exactly 15
     - 15.0
     - 15.0
     - 15.0
   * - phases_powerdown, every output below 0.1 V with en low
     - schematic, routed logic
     - 1
     - 1
     - 1
     - 1
   * - output_settled, drift into the last window
     - extracted analog
     - 0.05% at most
     - 0.015%
     - 0.019%
     - 0.0072%
   * - line_settled_low / line_settled, drift at 1.14 / 1.26 V
     - extracted analog
     - 0.02% at most
     - 0.0055 / 0.0060%
     - 0.0091 / 0.015%
     - 0.0010 / 0.0010%

The line figure was 0.05 to 0.12% in the earlier CI runs, whose windows at
1.14 V still held the tail of the wake. The line bench now takes two records
of 21 periods, one at 1.14 V and one at 1.26 V, each started from its own
balanced loop, and compares their last windows. The error at duty 45%
exceeds that at 55%, because x at the opening of ph2 lies further above its
average when ph2 is short, and the sampling term stands on the pending list
(section 8).

accuracy_mismatch runs every sample switched at both ends of the duty range
from its own operating point, so it carries the sampling, averaging and
injection terms. Its worst output averages 1.74% with a sigma of
0.57% over the 30 samples, and mean plus three sigma misses the 3%
line. A third plate on Cx met the row at 18.4 and 22.1 pF in copies of the
bench, but the wake at slow_cold then took 19 and 20 us, so the row is open
on signoff/pending with those attempts (failure note 32).

The output current against the supply is plotted below, from the line bench
of the CI run of commit 68e4518.

.. image:: supply.png
   :alt: change of each output from 1.14 to 1.26 V at every corner

5. Power-down, wake and start-up
--------------------------------

With pd high the enable block, built from thick-oxide gates that stay on
the always-on supply, gates the clock low and pulls en low. A thick-oxide
header then cuts the rail vdd_sw of the phase logic and a discharge device
empties it, so every flip-flop loses its state. The sleep block clamps every
phase, fast and select line low, the power-down devices of the core and the
mirror turn every current off, and vcas is pulled to vss so the cascode of
the diode stays on through the next wake.

When pd falls, the rail comes up and the power-on reset raises ready once
vdd_sw can drive the logic. The start-up pulls d and, through a switch, vbp
towards the diode's operating point and lifts gn off vss. It lets go once an
eighth-size replica of the follower carries current, which its own pull on
d cannot create. The settle counter releases on the first falling clock
edge after ready and holds fast for 15 rising edges, and while fast is high
each 214 kOhm resistor of the filter is bypassed by a 77 kOhm path.

The counter starts on the first falling clock edge after ready, so the
wake depends on the phase of pd against the clock by up to one period. The
wake bench first measures the reset's delay at its corner and then releases
pd so that ready rises 20 ns after a falling clock edge, which is the worst
phase, since the counter then waits one whole period. The wake and start-up
figures of the same CI run are listed below, from the extracted analog
block. The wake is timed from pd
falling and the start-up from the end of a 20 us supply ramp, each to the
end of the last clock cycle whose average lies more than 1% from the final
current.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - reset delay, pd falling to ready
     - 0.31 us
     - 0.66 us
     - 0.19 us
   * - wake to within 1%, pd at its worst phase
     - 17 us
     - 18 us
     - 17 us
   * - start-up to within 1%
     - 17 us
     - 19 us
     - 14 us
   * - fast after release, wake and start-up
     - 14.5 us
     - 14.5 us
     - 14.5 us
   * - highest output over final on wake (peak_ratio)
     - 1.30
     - 1.34
     - 1.37
   * - lowest x on wake and on start-up
     - -0.15 V, -0.25 V
     - -0.19 V, -0.28 V
     - -0.12 V, -0.10 V
   * - lowest bottom plate on wake and on start-up
     - -0.244 V, -0.329 V
     - -0.256 V, -0.329 V
     - -0.241 V, -0.286 V

On wake x falls below ground before the OTA has lifted gn, and repaying that
charge keeps the outputs 20 to 30% high through most of fast. The wake
therefore leaves under one clock cycle of margin at slow_cold on the schematic
(19.2 us, failure note 30), against the three microseconds aimed at
(wake_margin, open on signoff/pending), and with slow devices at 85 C and
1.14 V it reaches the 20 us limit (20.0 us from the wake bench lengthened to a
60 us record, schematic of commit 6859013 with wcs resistors, capacitors and
bipolars, run outside CI). On the supply
ramp x falls further, and the bottom plate of the switched capacitor reaches
-0.329 V against the -0.3 V of its row (bottom_plate_startup, open). A
junction at these temperatures conducts only near 0.7 V, so nothing is
injected into the substrate, but the row keeps its margin. The plot shows
the cycle averages of output 1 against Vref·fck·C, from the wake and startup
benches of the CI run of commit 68e4518.

.. image:: settling.png
   :alt: cycle averages of output 1 after wake and after the supply ramp

6. Test mode
------------

With test_en high and pd low, the select code (test_sel1, test_sel0) routes
one branch of the mirror to atest. The output of that branch is turned off
through its cascode gate, and the branch's test cascode, twice the width of
the output cascode and on its own bias, carries the current to the pad. The
decode is listed below.

.. list-table::
   :header-rows: 1

   * - test_en
     - test_sel1
     - test_sel0
     - atest carries
     - Outputs on
   * - 0
     - any
     - any
     - nothing
     - iout1 to iout4
   * - 1
     - 0
     - 0
     - branch 1
     - iout2 to iout4
   * - 1
     - 0
     - 1
     - branch 2
     - iout1, iout3, iout4
   * - 1
     - 1
     - 0
     - branch 3
     - iout1, iout2, iout4
   * - 1
     - 1
     - 1
     - branch 4
     - iout1 to iout3

The testpad bench holds the pad current to its internal branch with the pad
held at 0.3 and 0.9 V by the tester through 1 kOhm (stretch row pad_match,
section 4). The worst match in the CI run of commit 68e4518 is 0.265% at
fast_hot with the pad at 0.3 V. The whole-circuit benches run with the test
mode off and the pad cell attached.

7. Phase logic
--------------

The non-overlap generator of ph1, ph1d, ph2 and ph2d is a hand-placed chain
of kit gates and delay cells in spice/phases.spice, kept out of synthesis
because its delays set the non-overlap and the early-to-late order. The
settle counter, its release and the test decode are rtl/phases.sv. The
stock OpenROAD flow of the kit routes that RTL (flow/run.py), and the
routed netlist, written as SPICE of kit cells into spice/phases_logic.spice,
is the logic that every transistor bench simulates. The sign-off run builds
it again from the RTL and compares it with the committed file.

The logic is checked at three levels, each in the sign-off run. The
self-checking Icarus testbench (benches/logic/phases_tb.sv) runs the RTL
beside a reference model of its behaviour: fast rises at the first falling
clock edge with en and ready both high, stays high for exactly 15 rising
edges and drops at once when en or ready falls, and one select line follows
the test inputs while test_en and en are high. It compares every output a
quarter period after each clock edge and after every input change, through
wakes, resets in the middle of a count, power-downs with the clock gated,
every select code and 3,000 random input steps. The reset test
(benches/logic/reset_tb.sv) starts with every flip-flop and input unknown
and fails on any unknown output after the reset is asserted. The flow script
runs both testbenches again on the routed netlist with the kit's cell
models, and fails if either misses. The transistor benches then simulate the
routed cells themselves (section 4, rows fast_count and phases_powerdown).

The flow runs on one thread with the platform's slow and fast Liberty
corners and a derate of 0.95 early and 1.05 late. en, ready and the test
inputs are asynchronous or static, so each of their paths is bounded by a
50 ns path delay rather than timed against clk_g, and that bound sets the
worst setup slack. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - logic_bench, misses of the RTL against the reference model
     - 0
     - 0
   * - logic_reset, unknown output samples after reset
     - 0
     - 0
   * - routed netlist in both testbenches, misses and unknowns
     - 0, 0
     - flow fails otherwise
   * - flow_route, DRC markers, antenna nets and unrouted nets after routing
     - 0
     - 0
   * - flow_setup, worst of slow and fast with 5% derate
     - 49.51 ns
     - 0 ns at least
   * - flow_hold, worst of slow and fast with 5% derate
     - 0.093 ns
     - 0 ns at least
   * - routed cells, fill cells left out
     - 32 (5 flip-flops, 3 clock buffers, 2 hold buffers)
     - none

The figures come from the CI run of commit b5f010a, in which the flow took
54 s on one thread. The planted fault fast_one_short, which lets fast fall
one clock cycle early, is caught by the logic testbench with 30 misses.

8. Model of the output current
------------------------------

model/pudscbias.py writes the output current as the ideal current times one
plus a sum of error terms, each a fraction of Vref·fck·C and positive when it
raises the output:

.. math::

   I_k = V_{ref} f_{ck} C \left(1 + \varepsilon_{s} + \varepsilon_{ota}
         + \varepsilon_{inj} + \varepsilon_{avg} + \varepsilon_{leak}
         + \varepsilon_{m,k}\right)

The terms and the block runs that give their parameters are listed below.
Every block run is made by the model's own bench (benches/model.py) at the
same corner, on the same netlist as the transistor benches. The closed-loop
and switch runs hold the analog block (core, start-up and mirror) as
extracted, the mirror sweep and the OTA run their schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Term
     - Equation
     - Block run
   * - sampling
     - ε_s = (V_x at the opening of ph2 − mean of V_x) / Vref, because the
       switched capacitor takes C·(Vref + V_x) at that instant while the OTA
       holds only the average of x
     - analog block in closed loop with its phases from sources through
       1 kOhm and the phase lines, at duties 0.45, 0.5 and 0.55
   * - OTA
     - ε_ota = (V_os + (V_gn − V_gn0) / A + ΔV_ripple) / Vref, the input offset,
       the finite gain A that moves the output from its null V_gn0 to V_gn,
       and the shift of the mean of x by the OTA's response to its ripple
     - OTA alone for V_os and A, the closed loop for V_gn and the mean of x
   * - injection
     - ε_inj = Q / (C·Vref) − 1, the charge that the four switches take from
       x each cycle beyond C·Vref, with x held at 0 V
     - switched capacitor with its switches and phase sources
   * - averaging
     - ε_avg = I_D(mean V_SG) / mean(I_D(V_SG)) − 1, because vbp is the
       average of d, so the mirror copies the diode current at the average
       voltage while the follower delivers the average current
     - closed loop for the ripple of d, mirror sweep for the diode law
   * - leakage
     - ε_leak = −(I_x + I_d + I_f) / I − (g_m/I_D)·ΔV_f, the currents of off
       devices into x, d and the filter, and the rise ΔV_f of vbp over d
       that the filter currents leave across its resistors
     - off devices and start-up at the corner, mirror gate currents from the
       mirror sweep
   * - mirror
     - ε_m,k = I_k / I_diode − 1 for each output at the same gate voltage,
       cascodes at vload
     - mirror on its own diode, swept from 0.3 to 2.6 uA

Charge injection moves a fixed charge each cycle, so its share holds at any
clock. The waveforms of x and d keep their shape against the clock period
while the follower and the diode stay in weak inversion, so the sampling,
averaging and OTA ripple terms are taken at the block runs' 1 MHz and
interpolated over the duty. The leakage currents are fixed and their share
falls as 1/fck. The mirror term is read at the output current.

The model bench also runs the whole circuit at its own clock and duty for
the comparison. The block runs stay at 1 MHz whatever the clock of the
whole-circuit run, so a run at another clock tests the model's scaling. The
row model holds the model within 1% of the transistors at 1 MHz at every
corner. The terms are printed by a second bench, model_terms, which runs the
block runs alone, and each is held by a row to its line of the error budget.

The model against the transistors and the terms of the model at each corner
are listed below, from the model and model_terms benches of the CI run of
commit 68e4518. The currents are those of output 1. All four outputs read
the same to the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Vref·fck·C of the drawn capacitor
     - 1.00311 uA
     - 1.10285 uA
     - 0.90338 uA
   * - model
     - 1.00809 uA
     - 1.11014 uA
     - 0.90517 uA
   * - transistors, whole circuit
     - 1.00769 uA
     - 1.10935 uA
     - 0.90483 uA
   * - model against transistors (row model, 1% at most)
     - 0.040%
     - 0.071%
     - 0.038%
   * - x at the ph2 opening, mean of x
     - 2.93 mV, -0.701 mV
     - 3.75 mV, -0.861 mV
     - 2.06 mV, -0.631 mV
   * - OTA alone, offset and gain
     - -0.024 mV, 64.1 dB
     - -0.027 mV, 64.9 dB
     - -0.041 mV, 60.0 dB
   * - leakage into x, d and the filter
     - 86.7, 9.85, 101.4 pA
     - 38.6, 5.19, 50.0 pA
     - 213.6, 30.1, 248.1 pA

Each term is held by a row to its line of the error budget. The sampling
term misses its line at every corner and stands on the pending list,
because Cx is 14.7 pF against the 15 to 20 pF that the budget assumes. Trial
runs with a larger Cx met the line only where the wake at slow_cold took
21 us (failure note 21). The same term, at duty 0.45, sets the miss of
accuracy_mismatch (section 4).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 13 13 12

   * - Row
     - Netlist
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - model_sampling
     - extracted analog
     - -0.5 to 0.5%
     - +0.726%
     - +0.923%
     - +0.538%
   * - model_ota
     - extracted analog
     - -0.2 to 0.2%
     - -0.141%
     - -0.146%
     - -0.184%
   * - model_injection
     - extracted analog
     - -0.05 to 0.05%
     - +0.054%
     - +0.052%
     - +0.041%
   * - model_averaging
     - extracted analog
     - -0.3 to 0.3%
     - -0.105%
     - -0.170%
     - -0.062%
   * - model_mirror
     - schematic mirror
     - -0.3 to 0.3%
     - +0.041%
     - +0.046%
     - +0.039%
   * - model_leakage
     - extracted analog
     - -0.2 to 0.2%
     - -0.079%
     - -0.042%
     - -0.175%

The switch deck of the injection row holds d at its loop average, so the
start-up stays released, and takes off the current that x draws with the
switches idle, which the leakage term already holds. Its figure then moves by
about 0.001% between reltol 1e-7 and 1e-8. The row misses its line at
typical and slow_cold by the 3.78 fF that the extraction puts between the
plates of C, of which the kit's model of cap_cmim may already hold a share
in its perimeter term (failure note 33).

Two planted faults move the OTA term. second_stage_width draws the OTA's
second stage at twice the width of its mirror load in the schematic and the
layout alike, and model_ota reads -0.32, -0.30 and -0.63%. ota_pair_width
draws one half of an input device narrower in the layout, and model_ota
reads 0.91 to 0.99%. The model row alone would have passed both, because the
model follows the drawn core.

``make sweep`` runs the model bench at typical at 0.5, 1 and 2 MHz and at
duty 0.45 and 0.55, outside CI, and writes doc/sweep.csv. The table below
lists output 1 of each point. All four outputs agree to the printed digits.

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Transistors
     - Difference
   * - 0.5 MHz, duty 0.5
     - 0.50373 uA
     - 0.50379 uA
     - 0.013%
   * - 1 MHz, duty 0.5
     - 1.00762 uA
     - 1.00802 uA
     - 0.039%
   * - 2 MHz, duty 0.5
     - 2.01541 uA
     - 2.01450 uA
     - 0.045%
   * - 1 MHz, duty 0.45
     - 1.01304 uA
     - 1.01356 uA
     - 0.051%
   * - 1 MHz, duty 0.55
     - 1.00162 uA
     - 1.00187 uA
     - 0.025%

The sweep was run once on commit b5f010a, at the same time as its CI run,
before the diode moved into the mirror and the records started from the
balanced loop, and was not run again since. Its 1 MHz point read
the same currents as that CI run. Every point lies within 0.06% of the
transistors, against the 1% of the model row.

.. image:: clock.png
   :alt: output current against clock frequency and duty, transistors and model

.. image:: error_budget.png
   :alt: magnitude of each error term against its budget line

9. Noise estimate
-----------------

The output noise is an estimate from small-signal .noise analyses, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. model/noise.py runs the loop closed with the extracted core and
the switched capacitor replaced by its mean resistor, made noiseless, and
adds the sampled noise of the capacitor to the result.

Each clock cycle leaves two independent charge errors of kT·C on the 2.0 pF
capacitor, one for each phase. The current is therefore a train of
independent charge packets at fck, with a one-sided white density of
4kT·C·fck, the thermal noise of the mean resistor, and the wideband kT/C
noise of every sample folds into 0 to fck/2. That density reaches the output
through the current transfer from x to the output, taken from .ac. In the
typical run of the model bench in the CI run of commit b5f010a (extracted
core) that transfer is 0.99 at 10 kHz, falls by 3 dB near 70 kHz and is 0.12
at 316 kHz. The noise of the OTA, the follower, the
diode, the filter resistors and the mirror comes from .noise of the closed
loop. A deck with one rppd resistor alone checks that the poly resistors
make 4kTR in .noise, and the estimate fails if they do not.

The figures below are for one output, integrated from 0.1 Hz to fck/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - output noise, 0.1 Hz to fck/2
     - 0.69 nA rms (0.068%)
     - 0.70 nA rms (0.064%)
     - 0.67 nA rms (0.075%)
   * - from the switched capacitor
     - 0.054 nA rms
     - 0.050 nA rms
     - 0.059 nA rms
   * - from the OTA
     - 0.22 nA rms
     - 0.19 nA rms
     - 0.26 nA rms
   * - from the diode, filter and mirror
     - 0.65 nA rms
     - 0.67 nA rms
     - 0.62 nA rms
   * - density at 1 kHz
     - 2.78 pA/√Hz
     - 3.04 pA/√Hz
     - 2.51 pA/√Hz
   * - density at 100 kHz
     - 1.07 pA/√Hz
     - 1.07 pA/√Hz
     - 1.09 pA/√Hz

The figures come from the model bench of the CI run of commit b5f010a. They
are an estimate, and no transient or periodic analysis confirms them.

The filter and the mirror set most of the noise. At 1 kHz, in a device
breakdown run once at typical outside the bench (a trial run on the
extracted core, before commit bb14e80, with 306 kOhm filter resistors), the output's own source device and the two
fingers of the diode made 38% each and the rppd filter segments about 22%.
Noise from vref and the supply is not included.

10. Layout
----------

The analog part of the block is drawn from the kit's PCells, which
layout/devices.py writes inside KLayout one block at a time. layout/core.py,
layout/mirror.py and layout/startup.py place and wire their blocks, and
layout/analog.py places the three and draws the route between them. ``make
layout`` builds every GDS, and every whole-circuit bench simulates the
analog block as extracted from build/gds/analog.gds. The enable, sleep and
phases blocks and the top level are not drawn yet.

.. image:: analog_layout.png
   :alt: layout of the analog block with the core at the left, the start-up
         below the route and the mirror at the right

10.1 Core
~~~~~~~~~

The device rows run from the rppd resistors at the bottom up through the
thick-oxide PMOS, the OTA's PMOS, its NMOS mirror and second stage, and the
thick-oxide follower to the phase switches. Each row brings its sources and
drains to the channel on one side and its gates to the channel on the
other. In a channel every net has one Metal3 track and each pin drops to it
on Metal2, and Metal4 spines join the channels and land on the capacitor
plates. The OTA's input pair and its mirror load are each drawn as two
halves in the order ABBA, with a tie at the centre and a dummy at each end.

The switched lines keep to the outer edges of every channel, next to the
device rows, with a vss track between them and the quiet nets in the
middle, so no phase line, fast or fast_b runs beside d, f1, vbp or tail. Cd,
the filter and tail capacitors and one half of Cx lie over the device rows
with their bottom plates at vdd or vss. The switched capacitor, the other
half of Cx and the Miller capacitor lie above the phase channel, so no
switched line runs under a plate of the switched capacitor or under cz.

.. image:: core_layout.png
   :alt: layout of the reference core

10.2 Mirror
~~~~~~~~~~~

The reference diode and the four source devices form one row, each device
drawn as two halves of 4/5 um in the order S1 S2 D S3 S4 S4 S3 D S2 S1, with
a dummy at each end. Every pair of halves is mirrored about the centre of
the row, so the five devices share their centroid and each half has a
device of the array or a dummy on both sides. An n-well tie strip runs the
length of the array in the row above it, beside the sink copy, so no tie
sits inside the array. The diode's cascode shares the row of the four
output cascodes, and the test cascodes, the steering, the cascode bias and
the power-down devices have rows of their own. Xc2 lies over the bias rows
at the left end, next to the array, with its top plate on vbp. vbp, vcas
and d never share a channel with a switched line without a vdd or vss track
between them, and the script stops when one would.

.. image:: mirror_layout.png
   :alt: layout of the distribution mirror with the source array in the middle

10.3 Start-up and route
~~~~~~~~~~~~~~~~~~~~~~~

The start-up is drawn in four rows: the long reference devices, their
continuation with the hold device, the thick-oxide NMOS devices, and a row
of the equalising switch, the thin-oxide PMOS devices and the thick-oxide
logic. Every 40 um device carries a tie strip under its gate, and a vdd or
vss track separates d, gn and vbp from en, en_b, kick, kick_b and inj_b.

.. image:: startup_layout.png
   :alt: layout of the start-up

d, vbp and gn leave the core at the right ends of their tracks in its
lowest channel and run east on Metal3, each between vss shields. The
start-up takes its three ports on risers from below, and the mirror sits at
the end of the route with its d port on the d track. en and en_b run round
the bottom of the block, and the select lines leave the mirror downwards,
so no enable or select line runs beside or across d, vbp or gn.

10.4 Checks
~~~~~~~~~~~

Each drawn block has a configuration of its own, which runs the kit's DRC,
netgen's LVS against its schematic, the extraction and one bench on the
block alone. Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Block
     - Area
     - Wiring
     - Row on the block alone, typical / slow_cold / fast_hot
   * - core
     - 44,291 um2
     - 1,137 fF
     - core_balance, a copy of one source device against Vref·fck·C with the
       switched capacitor as its mean resistor and the mirror's diode beside
       it: -0.130 / -0.132 / -0.186% (1% at most)
   * - mirror
     - 9,350 um2
     - 466 fF
     - mirror_alone_ratio, each output against the mirror's own diode:
       0.022 / 0.008 / 0.085% (0.3% at most)
   * - startup
     - 5,232 um2
     - 274 fF
     - startup_alone_release, follower current below which the start-up
       holds on: 0.052 / 0.032 / 0.078 uA (0.15 uA at most)
   * - analog
     - 90,187 um2
     - 2,024 fF
     - analog_balance, each output against Vref·fck·C with the switched
       capacitor as its mean resistor: -0.174 / -0.160 / -0.266% (-1 to 1%)

Each configuration ended SIGNOFF PASS in the CI run of commit 68e4518, with
no DRC error and a netgen LVS match, the mirror's source devices merged from
their halves. The route adds about 148 fF to the wiring of the three blocks.
Its extraction holds no capacitance from a phase line to d or vbp. The
largest couplings of a switched line to vbp in the analog block are 0.09 fF
from en and 0.08 fF from fast_b, and to d 0.46 fF from fast and 0.43 fF
from fast_b, almost all of it inside the core and the start-up.

The own rule script (layout/rules.py) runs on build/gds/analog.gds in the
sign-off run and reads no latch-up and no wide-space violation. Moving the
substrate tie from the middle of the core's OTA mirror row to its end (the
planted fault tie_out_of_reach) leaves parts of four devices beyond 20 um,
and latchup_rule reads 4.
