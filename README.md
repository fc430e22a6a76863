# pudscbias

pudscbias is the bias generator of a switched-capacitor imager readout in IHP SG13G2 at 1.2 V. It delivers four
sourcing currents of 1.0 uA set by I = Vref·fck·C, where C is a 2.0 pF MIM capacitor switched as a
parasitic-insensitive resistor at the readout's own clock. The bias therefore tracks the readout's capacitors and
clock instead of a poly resistor. A power-down pin stops the clock at its first gate and removes the logic rail, so
the block can be duty-cycled between frames.

## 1. Block diagram

The switched capacitor takes C·(Vref + Vx) from the virtual ground x every cycle. A two-stage OTA holds x at 0 V
through an NMOS follower, whose current returns through a cascoded PMOS diode at d. Cd on d absorbs the clock
ripple before the diode, two RC sections filter d to vbp, and a wide-swing cascoded mirror copies it to the four
outputs and to the test pad. The early phases ph1 and ph2 come straight from the start gates of the phase
generator and the late phases ph1d and ph2d pass two delay cells, so the bottom plate is always switched first.

In power-down the enable block, built from thick-oxide gates for low leakage, stops the clock and turns every
current off. On wake the start-up pulls d, and through a switch vbp, towards the diode's operating point and lifts
gn off vss. It stays on until an eighth-size replica of the follower carries current, a condition that its own
pull on d cannot create, so it lets go at 0.03 to 0.08 uA of follower current at every corner. The phase logic
holds fast for 15 clock cycles, which bypasses three quarters of each RC resistor while the loop settles.

The reference core, from the phase switches to the filtered vbp and including the OTA, is drawn (section 4), and
every whole-circuit bench simulates it as extracted from that layout, with the other blocks as schematic.

```
 clk, pd ──► enable (always on) ──► sleep (header, clamps, power-on reset) ──► vdd_sw
                  │ en, clk_g                                                   │
 test_en, test_sel ───────────────► phases (ph1 ph1d ph2 ph2d, fast, sel1..4) ◄─┘
                                         │
 vref ──► core: switched C ─► x ─► OTA ─► gn ─► follower ─► d (Cd) ─► RC ─► RC ─► vbp ──► mirror ──► iout1..4
               ▲                          ▲                 │                     vcas ◄─┘      └──► atest
               └── startup (senses a follower replica, pulls d, lifts gn until the follower conducts)
```

## 2. Ports

The top level is the subcircuit `pudscbias` in spice/pudscbias.spice.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply |
| vref | input | reference voltage, 0.5 V |
| clk | input | 1 MHz clock, duty cycle 45 to 55% |
| pd | input | power-down, high stops the clock and every current |
| test_en, test_sel0, test_sel1 | input | steer output test_sel+1 to atest |
| iout1 to iout4 | output | 1.0 uA sourcing outputs, load at 0.6 V |
| atest | output | test current to the analog pad |

## 3. Results

The figures below come from the clean-clone CI run of commit 10fba65 (`.ci/run` with an empty HOME, 2026-12-25,
1,923 s on eight cores), whose `signoff run signoff/pudscbias.toml` ended SIGNOFF OPEN with every row met but those
of parts not built yet. The reference core is drawn and every whole-circuit figure comes from the core as extracted
from its layout, with the other blocks (enable, sleep, phases, startup, mirror and the pad cell) as schematic. The
ratio, release, testpad and phases benches hold no core and are schematic alone, and the two rule rows are read
from the core's GDS. Each row is judged at the three locked corners unless it names one. The accuracy rows are
held with nominal devices, as the specification asks; the row accuracy_mismatch shows what the OTA's offset and
the diode against the source devices add under mismatch.

| Row | Netlist | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| function_typical, each output | extracted core | 0.97 to 1.03 uA | 1.00811 uA | not judged | not judged |
| accuracy, worst output against the corner's own Vref·fck·C | extracted core | 3% at most | 0.499% | 0.752% | 0.145% |
| accuracy_duty, clk duty 45% / 55% | extracted core | 3% at most | 1.053% / 0.117% | 1.271% / 0.160% | 0.718% / 0.479% |
| ripple, peak to peak over the mean | extracted core | 2% at most | 0.428% | 0.407% | 0.440% |
| line, 1.14 to 1.26 V | extracted core | 1% at most | 0.127% | 0.210% | 0.093% |
| supply | extracted core | 20 uA at most | 9.06 uA | not judged | not judged |
| stability, phase margin, worse of the two phases | extracted core | 55 deg at least | 78.8 deg | 86.5 deg | 70.7 deg |
| mismatch, branch sigma of 30 samples | schematic | 1.5% at most | 0.679% | not judged | not judged |
| accuracy_mismatch (project row), mean plus 3 sigma of 30 samples | extracted core | 3% at most | 2.08% | not judged | not judged |
| pad_match (stretch), worse of vpad 0.3 and 0.9 V | schematic | 1% at most | 0.029% | 0.059% | 0.265% |
| powerdown | extracted core | 10 nA at most | not judged | not judged | 4.31 nA |
| wake, pd falling to 1% | extracted core | 20 us at most | 18 us | 19 us | 17 us |
| startup, end of the supply ramp to 1% | extracted core | 50 us at most | 17 us | 19 us | 15 us |
| wake_final, startup_final (project rows), settled current against Vref·fck·C | extracted core | 3% at most | 0.53%, 0.49% | 0.80%, 0.76% | 0.17%, 0.12% |
| wake_fast, startup_fast (project rows), fast after release | extracted core | 14 to 15.5 us | 14.5 us | 14.5 us | 14.5 us |
| bottom_plate (project row), lowest voltage | extracted core | -0.3 V at least | -0.167 V | -0.142 V | -0.187 V |
| startup_release (project row), at -20 / 85 C | schematic | 0.15 uA at most | 0.050 / 0.055 uA | 0.032 / 0.039 uA | 0.074 / 0.078 uA |
| mirror_ratio (project row), each output against the diode | schematic | 0.3% at most | 0.088% | 0.050% | 0.179% |
| nonoverlap (project row) | schematic | 0.5 ns at least | 0.848 ns | 1.035 ns | 0.740 ns |
| early_late, close_order (project rows) | schematic | 0.3 ns at least | 0.929, 0.955 ns | 1.127, 1.162 ns | 0.820, 0.830 ns |
| fast_count (project row), both wakes | schematic | exactly 15 | 15 | 15 | 15 |
| phases_powerdown (project row) | schematic | every output below 0.1 V with en low | yes | yes | yes |
| latchup_rule, wide_space_rule (project script on the core's GDS) | layout | 0 at most | 0, 0 | not judged | not judged |

Against the schematic core (sign-off run of commit bfb196d) the extracted core adds about 0.1% to the accuracy
at every corner, about the charge that the 2.0 fF from the top plate of the switched capacitor to x draws each cycle
(0.1% of C·Vref), and lowers the ripple from 0.53 to 0.55% to 0.41 to 0.44%. The wake at fast_hot is one cycle
shorter and the start-up at fast_hot one cycle longer, and the other settling times are equal.

The wake bench also prints the highest output current over the final one (peak_ratio) and the lowest x. On wake
the outputs reach 1.23, 1.27 and 1.22 times their final current at typical, slow_cold and fast_hot, and x falls to
-0.15, -0.20 and -0.12 V before the OTA has lifted gn. Repaying that charge keeps the outputs 20 to 30% high
through most of fast, so the wake has only 1 us of margin at slow_cold, where the cycle after 19 us lies 0.90% from
the final current. The start-up from a supply ramp takes x to -0.22, -0.27 and -0.11 V.

At slow_cold the sign-off notes that the operating points of the output, line, wake, startup and loop benches
converged only through ngspice's transient operating point, after gmin and source stepping failed. This is new with
the extracted core. In the loop deck at slow_cold, removing the pre_layout=0 that the extraction writes on every
device, or moving gmin from 1e-12 to 1e-11, let gmin stepping converge, which points to a marginal Newton iteration rather
than a floating node. The
loop bench's margins at slow_cold (86.5 and 89.2 deg) lie within 0.8 deg of the schematic's, and the transient
benches start in power-down and are measured 28 us or more after release.

The rows of the Python model, the Icarus logic bench and the OpenROAD flow of the phase logic are not built yet.
They and the other parts not yet built (datasheet, faults in the logic and in a model figure) are listed in
signoff/pending, which CI prints.

## 4. Layout of the core

The core is drawn by layout/core.py from the kit's PCells, which layout/devices.py writes inside KLayout, and
`make layout` builds build/gds/core.gds. The picture is made by `make picture`.

![Layout of the reference core](doc/core_layout.png)

The device rows run from the rppd resistors at the bottom up through the thick-oxide PMOS, the OTA's PMOS, its
NMOS mirror and second stage, and the thick-oxide follower to the phase switches. Each row brings its sources and
drains to the channel on one side and its gates to the channel on the other. In a channel every net has one Metal3
track and each pin drops to it on Metal2, and Metal4 spines join the channels and land on the capacitor plates.
The OTA's input pair and its mirror load are each drawn as two halves in the order ABBA, with a substrate or
N-well tie at the centre and a dummy at each end. The follower and the switches sit in the two top rows, just below
Cx and the switched capacitor. In the netlist that `signoff extract signoff/core.toml core` writes from the layout
of commit 10fba65, the wiring capacitance of x, top and bot is 67, 15 and 23 fF.

The phase lines run only in the channel above the switches. In every channel the switched lines keep to the outer
edges, next to the device rows, with a vss track between them and the quiet nets in the middle, so no phase line,
fast or fast_b lies beside d, f1, vbp or tail. The diode, filter and tail capacitors and one half of Cx lie over
the device rows, with their bottom plates (Metal5) at vdd or vss. The switched capacitor, the other half of Cx and
the Miller capacitor lie above the phase channel, so no switched line runs under a plate of the switched capacitor
or under cz. The same extracted netlist holds no capacitance from a phase line to vbp, f1 or tail, 0.034 fF from
fast_b to vbp and 0.022 fF from fast to f1.

`signoff run signoff/core.toml` checks the drawn block and ended SIGNOFF PASS in the clean-clone CI run of commit
10fba65. The table gives its figures.

| Check | Result |
|---|---|
| KLayout DRC of the kit | no error |
| netgen LVS against spice/core.spice and spice/ota.spice | matched |
| area | 44,291 um2 (193 by 229 um) |
| extracted wiring capacitance | 1,327 fF |
| core_balance, a copy of one mirror source against Vref·fck·C, extracted core with the switched capacitor as its mean resistor | -0.14 to -0.20% (1% at most) |
| latchup_rule, N+ outside a well beyond 20 um of a substrate tie (layout/rules.py) | 0 |
| wide_space_rule, spaces beside wide Metal1 to TopMetal2 lines (layout/rules.py) | 0 |

The two rule rows run in the sign-off configuration on the same GDS. Moving the substrate tie from the middle of
the mirror row to its end (the planted fault tie_out_of_reach) leaves parts of four mirror devices beyond 20 um,
and latchup_rule reads 4 on the patched layout, so the sign-off run counts that fault as caught.

## 5. Use

Two commands do everything on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | draws the core and simulates the whole circuit at typical with a 50% clock and the extracted core, and prints the four output currents (iout_ua), with the elapsed time every 30 s; the same transient took 579 s in the CI run of commit 10fba65 |
| `make test` | installs the Python packages, builds the gm/ID and delay tables, runs the unit tests and the sizing checks, draws the core, runs `signoff run` on signoff/core.toml and on signoff/pudscbias.toml, and prints signoff/pending; .ci/run calls it |

`make layout` draws the core alone and `make picture` redraws its picture. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and the whole
circuit at 0.5 and 2 MHz. It is not part of CI, and its results are in doc/crossings.rst.

The sign-off command `signoff` is a required tool. It is installed on the chip machines and is not part of this
project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While work is open the run ends
SIGNOFF OPEN, with every open item on the pending list. ngspice with the kit's compiled models, the IHP SG13G2 kit
under PDK_ROOT, KLayout, Magic and Netgen, and python3 with NumPy, pytest, gdstk and the klayout package are also
needed; `make test` installs the Python packages.

## 6. Run budget

Every transient bench runs under second-order gear with trtol=1 and a 5 ns step limit (the reasons are in
doc/failures.rst, note 10). The table lists each bench of the sign-off run, its record and its runs, with the time
of each run in the clean-clone CI run of commit 10fba65, where eight runs shared eight cores. A run's time is read
from its deck and log files, from the deck's writing to the log's last line. The planted faults rerun the ratio
bench and the rule script on a rebuilt GDS.

| Bench | Record | Runs | Time of one run | CPU time |
|---|---|---|---|---|
| output | 0.5 us power-down, 30 us after release, last 5 cycles averaged | 3 corners, 3 clock duties | 499 to 652 s | 5,181 s |
| line | 0.5 us power-down, 1.14 V to 28 us, 1.26 V from 29 us, 48 us | 3 | 865 to 1,037 s | 2,838 s |
| startup | 20 us supply ramp, 28 us after it | 3 | 707 to 758 s | 2,219 s |
| wake | 5 us power-down, 28 us after release | 3 | 563 to 624 s | 1,758 s |
| phases | two wakes, 37.2 us of logic alone | 3 | 380 to 472 s | 1,236 s |
| powerdown | 5 us running, 25 us in power-down | 1 | 204 s | 204 s |
| release, ratio, loop, testpad | operating points and AC | 18 | 2 to 8 s | about 60 s |
| offset, mismatch | operating points under mismatch | 60 | about 1 s | about 55 s |
| rules | the core's GDS | 1 | under 1 s | 1 s |
| faults mirror_source_length, tie_out_of_reach | ratio bench, GDS rebuilt and rule script | 4 | 1 to 4 s | 6 s |
| sum | | | | about 13,560 s |

Drawing the core costs about 12% over the schematic core's 12,035 CPU seconds (sign-off run of commit bfb196d),
mostly in the whole-circuit transients: the output bench's run at typical took 579 s, 19 s per simulated
microsecond, against 518 s before. The first cut (clean-clone CI run of commit 2ec03e6, backward Euler with a 1 ns
step limit) summed to about 23,400 CPU seconds and its CI run took 4,042 s of wall time. The check of the drawn core
(`signoff run signoff/core.toml`: DRC, LVS, extraction and the balance bench) takes seconds, 6 s of it in DRC, and
`make layout` takes a few seconds.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block and the top level |
| layout/ | placement and wiring of the core, its PCell list, its picture and the own layout rules |
| rtl/ | the phase logic's counter and decode in SystemVerilog |
| benches/ | ngspice benches, one per row, their post-processing, the shared bench list and the crossing corners |
| sizing/ | gm/ID and delay tables built with ngspice, block sizing and the review checks |
| signoff/ | sign-off configurations of the whole circuit and of the drawn core, the copied limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review table, design failures and crossing runs |
