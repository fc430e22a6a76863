# pudscbias

pudscbias is the bias generator of a switched-capacitor imager readout in IHP SG13G2 at 1.2 V. It delivers four
sourcing currents of 1.0 uA set by I = Vref·fck·C, where C is a 2.0 pF MIM capacitor switched as a
parasitic-insensitive resistor at the readout's own clock. The bias therefore tracks the readout's capacitors and
clock instead of a poly resistor. A power-down pin stops the clock at its first gate and removes the logic rail, so
the block can be duty-cycled between frames.

The datasheet, doc/datasheet.rst, describes the design, its ports and operating conditions, and gives every
figure at every corner with the run that made it: the electrical characteristics, power-down and wake, the test
mode, the phase logic and its flow, the model with its error budget, the noise estimate and the layout.

## 1. Block diagram

The figure shows the blocks and their main nets. Core, start-up and mirror are drawn as one block, analog,
with the route of d and vbp between them shielded by vss. The cascoded diode lies in one array with the four
source devices of the mirror, and the last filter capacitor sits at their gates.

```
 clk, pd ──► enable (always on) ──► sleep (header, clamps, power-on reset) ──► vdd_sw
                  │ en, clk_g                                                  │
 test_en, test_sel ─────────────► phases (ph1 ph1d ph2 ph2d, fast, sel1..4) ◄─┘
                                        │ phases, fast                       │ sel1..4
 ┌ analog ──────────────────────────────┼────────────────────────────────────┼──────────────┐
 │ vref ─► core: switched C ─► x ─► OTA ─► gn ─► follower ─► d (Cd) ─► RC ─► RC ─► vbp      │
 │                                        ▲                  │                    │        │
 │         startup (pulls d, lifts gn) ───┘                  └──► mirror: diode and sources in one array,
 │                                                                Xc2 on vbp ──► iout1..4, atest
 └─────────────────────────────────────────────────────────────────────────────────────────┘
```

## 2. Results

The clean-clone CI run of commit 68e4518 (`.ci/run` with an empty HOME, 2026-12-25) exited 0 after about 2,337 s on
eight cores. The configurations of the core, the mirror, the start-up and the analog block ended SIGNOFF PASS, and
`signoff run signoff/pudscbias.toml` ended SIGNOFF OPEN with the rows of signoff/pending open. The table gives each
row of the specification with its worst figure over the three corners. "Extracted" means the analog block (core,
start-up, mirror and their route) as extracted from its layout, with the enable, sleep and phases blocks and the
pad cell as schematics. The datasheet (doc/datasheet.rst) gives every row at every corner, the project's own rows
and the model.

| Row | Limit | Worst | Netlist |
|---|---|---|---|
| function_typical, each output | 0.97 to 1.03 uA | 1.01 uA, typical | extracted |
| accuracy, each output against Vref·fck·C | 3% at most | 0.590%, slow_cold | extracted |
| line, 1.14 to 1.26 V | 1% at most | 0.026%, slow_cold | extracted |
| mismatch, branch sigma of 30 samples | 1.5% at most | 0.629%, typical, 30 samples | schematic mirror |
| ripple, peak to peak | 2% at most | 0.847%, slow_cold | extracted |
| wake, pd at its worst phase | 20 us at most | 18.0 us, slow_cold | extracted |
| supply | 20 uA at most | 9.12 uA, typical | extracted |
| powerdown | 10 nA at most | 4.34 nA, fast_hot | extracted |
| stability, phase margin | 55 deg at least | 70.2 deg, fast_hot | extracted |
| startup, from a supply ramp | 50 us at most | 19.0 us, slow_cold | extracted |
| pad_match (stretch) | 1% at most | 0.265%, fast_hot vpad=0.3 | schematic mirror |
| model, against the transistors at 1 MHz | 1% at most | 0.071%, slow_cold | model, extracted |

Five rows stand open on signoff/pending, each with its figures, its reason and three or more recorded attempts:
- model_sampling: x at the opening of ph2 lies above its average, +0.923% at slow_cold against the
  0.5% line of the error budget, because Cx is 14.7 pF (doc/failures.rst, note 21).
- accuracy_mismatch: with every sample switched at both ends of the duty range, mean plus three sigma reads
  3.47% against 3%. A larger Cx meets it, but only at the cost of the wake's margin
  (note 32).
- wake_margin: the wake at the worst phase of pd reads 18.0 us at slow_cold against the 17 us that
  leave 3 us of margin (note 30).
- bottom_plate_startup: the bottom plate reaches -0.329 V on the supply ramp against
  -0.3 V, because the switched capacitor pumps x down before the start-up engages (note 31).
- model_injection: +0.0545% at typical against 0.05%, from the 3.78 fF that the extraction puts across C
  (note 33).

All five planted faults were caught:

| Planted fault | Kind | Caught by |
|---|---|---|
| mirror_source_length, one source device of the mirror at L = 4 um | circuit | mirror_ratio |
| second_stage_width, the OTA's second stage drawn at twice its mirror width | circuit, moves the model | model_ota |
| ota_pair_width, one half of an OTA input device drawn narrower | layout, moves the model | model_ota |
| tie_out_of_reach, the OTA mirror row's substrate tie moved to its end | layout | latchup_rule |
| fast_one_short, fast decoded one clock cycle short | logic | logic_bench |

## 3. Use

Two commands do everything on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | draws the analog blocks and simulates the whole circuit at typical with a 50% clock and the extracted analog block, and prints the four output currents (iout_ua), with the elapsed time every 30 s; the same transient took 365 s in the CI run of commit 68e4518 |
| `make test` | installs the Python packages, builds the gm/ID and delay tables, runs the unit tests and the sizing checks, draws the core, routes the phase logic through the stock flow, runs `signoff run` on the configurations of the core, the mirror, the start-up and the analog block and on signoff/pudscbias.toml, and prints signoff/pending; .ci/run calls it |

Further targets, none of them part of CI:

| Target | What it does |
|---|---|
| `make layout`, `make picture` | draws the core, the mirror, the start-up and the analog block, redraws their pictures in doc/ |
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

## 4. Run budget

Every transient bench runs under second-order gear with trtol=1, a 5 ns step limit and the KLU solver (the reasons
are in doc/failures.rst, notes 10 and 34). The output, line and model records start from the balanced loop: a bench source draws
the switched capacitor's mean current from x for the operating point and lets go at t = 0, and an .ic presets the
settle counter, so fast holds only for the first six cycles (benches/settled.inc). The table lists each bench of
the sign-off run of signoff/pudscbias.toml with its runs, from the clean-clone CI run of commit 68e4518, where up
to eight runs shared eight cores. A run's time is read from the files of its run folder, from the first written to
the last, and the sum of those times stands for the CPU time.

| Bench | Record | Runs | Time of one run | CPU time |
|---|---|---|---|---|
| output | balanced start, 20 periods, last 5 averaged | 3 corners at duty 0.5, 6 at the duty ends, 1 coupled | 299 to 386 s | 3,377 s |
| line | two balanced records of 21 periods, at 1.14 and 1.26 V | 3 | 729 to 809 s | 2,314 s |
| startup | 20 us supply ramp, 28 us after it, default solver | 3 | 687 to 751 s | 2,140 s |
| wake | reset delay run of 2.5 us, 1 us of power-down, 28 us after release | 3 | 526 to 612 s | 1,714 s |
| model | block runs, whole circuit as the output bench | 3 | 485 to 522 s | 1,525 s |
| phases | two wakes of 15 counted cycles, measured edges at 1 MHz, 12.65 us | 3 | 278 to 314 s | 903 s |
| offset | operating point and two switched records of 12 periods per sample | 30 samples | 26 to 33 s | 854 s |
| model_terms | block runs of the model | 3 | 141 to 144 s | 427 s |
| powerdown | 5 us running, 25 us in power-down | 1 | 192 s | 192 s |
| flow | stock flow of the phase logic | 1 | 47 s | 47 s |
| release | operating points | 6 | 6 to 7 s | 38 s |
| mismatch | operating points | 30 samples | 0 to 1 s | 15 s |
| testpad | operating points | 6 | 1 to 2 s | 9 s |
| loop | operating points and AC | 3 | 2 s | 6 s |
| ratio | operating point | 3 | under 1 s | 1 s |
| rules | own layout rules on the analog GDS | 1 | under 1 s | 0 s |
| logic | Icarus testbenches | 1 | under 1 s | 0 s |
| five planted faults | their rows, GDS rebuilt where the layout moves | 5 | | 442 s of wall time |
| sum | | | | about 14,004 s |

That run of signoff/pudscbias.toml took about 2,224 s of wall time, and the whole of `.ci/run` about 2,337 s. The sum of
14,004 CPU seconds is above the 12,000 s aimed at, by about 2,000 s: on a machine of two cores the sign-off run alone
would need about 117 minutes, and with the rest of `.ci/run` (about 113 s on eight cores) it fills CI's 120 minutes
there with no margin. The same benches summed to about 17,723 s in the CI run of commit e92af01. The cuts since
then are the phases bench,
which wakes first from a collapsed rail and counts at 10 MHz between its measured edges (1,718 to 903 s), the KLU
solver in every transient deck but the start-up's (about a fifth less per run), and the line bench's two balanced
records in place of a supply step.

Most of a whole-circuit transient goes into the few nanoseconds after each clock edge, where the phase logic and
the switches take steps of about 10 ps, about 1,000 time points a period. The records cannot be cut much further:
the loop settles with a time constant near 3 us, each drift row needs two windows of five cycles, and the wake and
start-up records still move their final current by about 0.05% per microsecond at their ends. A larger trtol
stopped the wake and start-up at slow_cold, and trtol=2 saved no time (doc/failures.rst, note 34). The
configurations of the four drawn blocks take seconds each, and `make layout` and `make flow` take a few seconds
and about a minute.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, hand-written but for phases_logic.spice, which the flow writes, and the top level |
| layout/ | one placement and wiring script per drawn block, their shared layers and via stacks, the PCell writer, the picture script and the own layout rules |
| rtl/ | the phase logic's counter and decode in SystemVerilog |
| flow/ | the stock OpenROAD flow of the phase logic, its constraints and the netlist converter |
| model/ | the Python model of the output current and its noise estimate |
| benches/ | ngspice benches, the model and logic benches, their post-processing, the shared bench list and the crossing corners |
| sizing/ | gm/ID and delay tables built with ngspice, block sizing and the review checks |
| signoff/ | sign-off configurations of the whole circuit and of each drawn block, the copied limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet and its plot script, design review table, design failures, crossing runs and the sweep table |
