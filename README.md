# pudscbias

pudscbias is the bias generator of a switched-capacitor imager readout in IHP SG13G2 at 1.2 V. It delivers four
sourcing currents of 1.0 uA set by I = Vref·fck·C, where C is a 2.0 pF MIM capacitor switched as a
parasitic-insensitive resistor at the readout's own clock. The bias therefore tracks the readout's capacitors and
clock instead of a poly resistor. A power-down pin stops the clock at its first gate and removes the logic rail, so
the block can be duty-cycled between frames.

The datasheet, doc/datasheet.rst, describes the design, its ports and operating conditions, and gives every
figure at every corner with the run that made it: the electrical characteristics, power-down and wake, the test
mode, the phase logic and its flow, the model with its error budget, the noise estimate and the layout of the core.

## 1. Status

The clean-clone CI run of commit b5f010a (`.ci/run` with an empty HOME, 2026-12-25) exited 0 after 2,732 s on
eight cores, which it shared with the two runs of `make sweep`. The datasheet's figures and plots come from it.
`signoff run signoff/core.toml` ended SIGNOFF PASS. `signoff run signoff/pudscbias.toml` ended SIGNOFF OPEN with
37 of its 38 spec items passed, the rebuilt check of the routed logic passed, and all five planted faults were
caught:

| Planted fault | Kind | Caught by |
|---|---|---|
| mirror_source_length, one source device of the mirror at L = 4 um | circuit | mirror_ratio, 23.8% at fast_hot |
| second_stage_width, the OTA's second stage drawn at twice its mirror width | circuit, moves the model | model_ota, -0.30 to -0.63% |
| ota_pair_width, one half of an OTA input device drawn narrower | layout, moves the model | model_ota, 0.91 to 0.99% |
| tie_out_of_reach, the mirror row's substrate tie moved to its end | layout | latchup_rule, 4 |
| fast_one_short, fast decoded one clock cycle short | logic | logic_bench, 30 misses |

The open row holds the sampling term of the model to its line of the error budget, and it stands in
signoff/pending with its figures. x at the opening of ph2 lies above its average, and the term reads 0.73, 0.92
and 0.54% at typical, slow_cold and fast_hot against 0.5%, because Cx is 14.7 pF where the budget assumes 15 to
20 pF. Three attempts with a larger Cx on the schematic core either missed the line or made the wake at slow_cold
21 us against 20 (doc/failures.rst, note 21). The leakage term now meets its line, at -0.17% at fast_hot, since
the filter resistors were cut from 306 to 214 kOhm, and the ripple rose from about 0.43 to 0.83% against 2%. Every
row of the specification is met, the accuracy at 0.49, 0.68 and 0.18% against 3%. These figures, like the term
figures above, come from the CI run of commit b5f010a with the core extracted from its layout.

The project's CI failed on commit ffa1263, because the sign-off command built two layout faults at once and
the kit's PCell loading of one deleted the temporary files of the other (doc/failures.rst, note 24). Each
KLayout run now has a temporary folder of its own, and the clean-clone CI run of commit d3efdd6, which made
that change alone, exited 0 after 1,956 s with a values table the same, row for row, as that of commit 4e61ecd.

At slow_cold the operating points of the output, line, wake, startup, loop and phases benches converge only
through ngspice's transient operating point, after gmin and source stepping fail (doc/failures.rst, note 18). The
wake at slow_cold takes 19 us against 20 us, one clock cycle of margin.

## 2. Use

Two commands do everything on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | draws the core and simulates the whole circuit at typical with a 50% clock and the extracted core, and prints the four output currents (iout_ua), with the elapsed time every 30 s; the same transient took 647 s in the CI run of commit bb14e80 |
| `make test` | installs the Python packages, builds the gm/ID and delay tables, runs the unit tests and the sizing checks, draws the core, routes the phase logic through the stock flow, runs `signoff run` on signoff/core.toml and on signoff/pudscbias.toml, and prints signoff/pending; .ci/run calls it |

Further targets, none of them part of CI:

| Target | What it does |
|---|---|
| `make layout`, `make picture` | draws the core alone, redraws doc/core_layout.png |
| `make flow` | routes rtl/phases.sv through the stock OpenROAD flow into build/flow |
| `make sweep` | runs the model bench at typical at 0.5, 1 and 2 MHz and at duty 0.45 and 0.55, and writes doc/sweep.csv |
| `make plots PLOT_RUN=... PLOT_LABEL=...` | draws the datasheet's plots from a sign-off run's folder and doc/sweep.csv |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges and the whole circuit at 0.5 and 2 MHz; results in doc/crossings.rst |

The sign-off command `signoff` is a required tool. It is installed on the chip machines and is not part of this
project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While work is open the run ends
SIGNOFF OPEN, with every open item on the pending list. ngspice with the kit's compiled models, the IHP SG13G2 kit
under PDK_ROOT, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, and python3 with NumPy, pytest, gdstk, matplotlib and the klayout package are also needed; `make test`
installs the Python packages.

## 3. Run budget

Every transient bench runs under second-order gear with trtol=1 and a 5 ns step limit (the reasons are in
doc/failures.rst, note 10). The table lists each bench of the sign-off run, its record and its runs, with the time
of each run in the clean-clone CI run of commit bb14e80, where eight runs shared eight cores. A run's time is read
from the files of its run folder, from the first written to the last.

| Bench | Record | Runs | Time of one run | CPU time |
|---|---|---|---|---|
| output | 0.5 us power-down, 30 us after release, last 5 cycles averaged | 3 corners, 3 clock duties | 600 to 678 s | 5,724 s |
| line | 0.5 us power-down, 1.14 V to 28 us, 1.26 V from 29 us, 48 us | 3 | 947 to 1,052 s | 2,998 s |
| startup | 20 us supply ramp, 28 us after it | 3 | 759 to 790 s | 2,324 s |
| model | block runs, noise, whole circuit as the output bench | 3 | 663 to 737 s | 2,134 s |
| phases | 1.8 us at 10 MHz, two wakes, 39.2 us of logic alone | 3 | 625 to 691 s | 1,999 s |
| wake | 5 us power-down, 28 us after release | 3 | 551 to 654 s | 1,823 s |
| powerdown | 5 us running, 25 us in power-down | 1 | 205 s | 205 s |
| model_terms | block runs of the model | 3 | 34 to 43 s | 115 s |
| offset, mismatch | operating points under mismatch | 60 | 1 to 2 s | 69 s |
| release, ratio, loop, testpad | operating points and AC | 18 | 0.4 to 9 s | 62 s |
| flow, logic, rules | stock flow, Icarus testbenches, the core's GDS | 3 | 61 s, under 1 s, under 1 s | 61 s |
| five planted faults | their rows, GDS rebuilt where the layout moves | | | 147 s of wall time |
| sum | | | | about 17,660 s |

The table was not remade from the clean-clone CI run of commit b5f010a: its runs shared the cores with
`make sweep`, and its only change to the circuit, the length of the filter resistors, leaves every bench's record
as it was. That run took 2,732 s, under an hour but above the 30 minutes aimed at. The clean-clone CI run of commit
d3efdd6, alone on the machine with the 306 kOhm resistors, took 1,956 s.
The model bench and the routed phase logic add about 4,000 CPU seconds to the 13,560 of the CI run of commit
10fba65, so the CI run took 2,623 s against 1,923 s there, above the 30 minutes aimed at. The CI run of commit
4e61ecd ran the same benches in 2,235 s and about 15,050 CPU seconds, so the times vary by some 15% from run to
run. The phases bench grew from
1,236 to 1,999 CPU seconds with the routed netlist and its 10 MHz start, which no run separated. The output bench's run at typical took
647 s, 21 s per simulated microsecond. The check of the drawn core (`signoff run signoff/core.toml`: DRC, LVS,
extraction and the balance bench) takes seconds, and `make layout` and `make flow` take a few seconds and about a
minute.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, hand-written but for phases_logic.spice, which the flow writes, and the top level |
| layout/ | placement and wiring of the core, its PCell list, its picture and the own layout rules |
| rtl/ | the phase logic's counter and decode in SystemVerilog |
| flow/ | the stock OpenROAD flow of the phase logic, its constraints and the netlist converter |
| model/ | the Python model of the output current and its noise estimate |
| benches/ | ngspice benches, the model and logic benches, their post-processing, the shared bench list and the crossing corners |
| sizing/ | gm/ID and delay tables built with ngspice, block sizing and the review checks |
| signoff/ | sign-off configurations of the whole circuit and of the drawn core, the copied limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet and its plot script, design review table, design failures, crossing runs and the sweep table |
