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

The figures below come from `signoff run signoff/pudscbias.toml` on the netlists and benches of commit bfb196d
(2026-12-24, verdict SIGNOFF OPEN, every row met but those of parts not built yet). The clean-clone CI run of
commit fa59f36 (`.ci/run` with an empty HOME), which added only documents and the Makefile's crossing target,
read every figure equal. Every figure comes from the
schematic netlists; no block is drawn or extracted yet. Each row is judged at the three locked corners unless it
names one. The accuracy rows are held with nominal devices, as the specification asks; the row accuracy_mismatch
shows what the OTA's offset and the diode against the source devices add under mismatch.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typical, each output | 0.97 to 1.03 uA | 1.00713 uA | not judged | not judged |
| accuracy, worst output against the corner's own Vref·fck·C | 3% at most | 0.401% | 0.619% | 0.057% |
| accuracy_duty, clk duty 45% / 55% | 3% at most | 0.945% / 0.204% | 1.128% / 0.040% | 0.623% / 0.559% |
| ripple, peak to peak over the mean | 2% at most | 0.544% | 0.530% | 0.552% |
| supply | 20 uA at most | 9.05 uA | not judged | not judged |
| stability, phase margin, worse of the two phases | 55 deg at least | 79.7 deg | 87.3 deg | 72.1 deg |
| mismatch, branch sigma of 30 samples | 1.5% at most | 0.679% | not judged | not judged |
| accuracy_mismatch (project row), mean plus 3 sigma of 30 samples | 3% at most | 2.34% | not judged | not judged |
| pad_match (stretch), worse of vpad 0.3 and 0.9 V | 1% at most | 0.029% | 0.059% | 0.265% |
| powerdown | 10 nA at most | not judged | not judged | 4.79 nA |
| wake, pd falling to 1% | 20 us at most | 18 us | 19 us | 18 us |
| startup, end of the supply ramp to 1% | 50 us at most | 17 us | 19 us | 14 us |
| line, 1.14 to 1.26 V | 1% at most | 0.134% | 0.231% | 0.096% |
| wake_final, startup_final (project rows), settled current against Vref·fck·C | 3% at most | 0.43%, 0.38% | 0.67%, 0.65% | 0.08%, 0.03% |
| wake_fast, startup_fast (project rows), fast after release | 14 to 15.5 us | 14.5 us | 14.5 us | 14.5 us |
| startup_release (project row), at -20 / 85 C | 0.15 uA at most | 0.050 / 0.055 uA | 0.032 / 0.039 uA | 0.074 / 0.078 uA |
| mirror_ratio (project row), each output against the diode | 0.3% at most | 0.088% | 0.050% | 0.179% |
| bottom_plate (project row), lowest voltage | -0.3 V at least | -0.193 V | -0.188 V | -0.188 V |
| nonoverlap (project row) | 0.5 ns at least | 0.848 ns | 1.035 ns | 0.740 ns |
| early_late, close_order (project rows) | 0.3 ns at least | 0.929, 0.955 ns | 1.127, 1.162 ns | 0.820, 0.830 ns |
| fast_count (project row), both wakes | exactly 15 | 15 | 15 | 15 |
| phases_powerdown (project row) | every output below 0.1 V with en low | yes | yes | yes |

The wake bench also prints the highest output current over the final one (peak_ratio) and the lowest x. On wake
the outputs reach 1.23, 1.28 and 1.21 times their final current at typical, slow_cold and fast_hot (2.4 times at
typical before the start-up rework), and x falls to -0.16, -0.20 and -0.12 V before the OTA has lifted gn. Repaying
that charge keeps the outputs 20 to 30% high through most of fast, so the wake has only 1 us of margin at slow_cold.
The start-up from a supply ramp takes x to -0.23, -0.27 and -0.11 V. The sign-off notes that the operating point of
the powerdown bench converged only through ngspice's transient fallback. That bench starts running and measures
from 15 us after pd rises, and its starting state was not checked further.

The rows of the Python model, the Icarus logic bench, the OpenROAD flow of the phase logic and the own layout
rules are not built yet. They and the other parts not yet built (drawn core, datasheet, further planted faults)
are listed in signoff/pending, which CI prints.

## 4. Layout of the core

The core is drawn by layout/core.py from the kit's PCells, which layout/devices.py writes inside KLayout, and
`make layout` builds build/gds/core.gds. The picture is made by `make picture`.

![Layout of the reference core](doc/core_layout.png)

Six device rows lie at the bottom, from the rppd resistors up through the thick-oxide PMOS, the OTA's PMOS, its
NMOS mirror and second stage, and the thick-oxide follower to the phase switches. Each row brings its sources and
drains to the channel on one side and its gates to the channel on the other. In a channel every net has one Metal3
track and each pin drops to it on Metal2, and Metal4 spines join the channels and land on the capacitor plates.
The OTA's input pair and its mirror load are each drawn as two halves in the order ABBA, with a substrate or
N-well tie at the centre and a dummy at each end. The follower and the switches sit in the two top rows, just below
Cx and the switched capacitor, and the extracted wiring capacitance of x, top and bot is 67, 15 and 23 fF.

The phase lines run only in the channel above the switches. In every channel the switched lines keep to the outer
edges, next to the device rows, with a vss track between them and the quiet nets in the middle, so no phase line,
fast or fast_b lies beside d, f1, vbp or tail. The diode, filter and tail capacitors and one half of Cx lie over
the device rows, with their bottom plates (Metal5) at vdd or vss. The switched capacitor, the other half of Cx and
the Miller capacitor lie above the phase channel, so no switched line runs under a plate of the switched capacitor
or under cz. The extracted netlist holds no capacitance from a phase line to vbp, f1 or tail, 0.034 fF from fast_b
to vbp and 0.022 fF from fast to f1.

`signoff run signoff/core.toml` checks the drawn block, and the table gives its figures.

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
and latchup_rule reads 4.

## 5. Use

Two commands do everything on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | simulates the whole circuit at typical with a 50% clock and prints the four output currents (iout_ua), with the elapsed time every 30 s; it took 9 minutes |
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
of each run in the sign-off run of commit bfb196d, where eight runs shared eight cores. The planted fault now
reruns the ratio bench.

| Bench | Record | Runs | Time of one run | CPU time |
|---|---|---|---|---|
| output | 0.5 us power-down, 30 us after release, last 5 cycles averaged | 3 corners, 3 clock duties | 458 to 585 s | 4,567 s |
| line | 0.5 us power-down, 1.14 V to 28 us, 1.26 V from 29 us, 48 us | 3 | 809 to 886 s | 2,510 s |
| startup | 20 us supply ramp, 28 us after it | 3 | 637 to 661 s | 1,943 s |
| wake | 5 us power-down, 28 us after release | 3 | 453 to 585 s | 1,551 s |
| phases | two wakes, 37.2 us of logic alone | 3 | 329 to 417 s | 1,103 s |
| powerdown | 5 us running, 25 us in power-down | 1 | 248 s | 248 s |
| release, ratio, loop, testpad | operating points and AC | 18 | 2 to 8 s | 56 s |
| offset, mismatch | operating points under mismatch | 60 | about 1 s | 53 s |
| fault mirror_source_length | ratio bench on the patched copy | 3 | about 1 s | 4 s |
| sum | | | | 12,035 s |

The same table for the first cut (clean-clone CI run of commit 2ec03e6, backward Euler with a 1 ns step limit)
summed to about 23,400 CPU seconds, with line 1,714 to 1,813 s, startup 1,344 to 1,478 s, wake 1,313 to 1,429 s,
output 801 to 1,078 s, powerdown 377 s and phases 346 to 370 s a run, and 802 s for the planted fault alone. That
CI run took 4,042 s of wall time; the sign-off run of commit bfb196d took 1,680 s, and the whole clean-clone CI run
of commit fa59f36 took 1,893 s on eight cores. One whole-circuit transient of
the output bench took 518 s at typical in that run, 17 s per simulated microsecond with eight runs sharing the
cores, against 31 s in the first cut.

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
