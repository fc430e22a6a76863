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
outputs and to the test pad.

In power-down the enable block, built from thick-oxide gates for low leakage, stops the clock
and turns every current off. On wake the startup pulls d, and through a switch vbp, down until a quarter-size
replica of the diode conducts, and the phase logic holds fast for 12 clock cycles, which bypasses three quarters
of each RC resistor while the loop settles.

```
 clk, pd ──► enable (always on) ──► sleep (header, clamps, power-on reset) ──► vdd_sw
                  │ en, clk_g                                                   │
 test_en, test_sel ───────────────► phases (ph1 ph1d ph2 ph2d, fast, sel1..4) ◄─┘
                                         │
 vref ──► core: switched C ─► x ─► OTA ─► gn ─► follower ─► d (Cd) ─► RC ─► RC ─► vbp ──► mirror ──► iout1..4
               ▲                                  │                               vcas ◄─┘      └──► atest
               └── startup (senses d, pulls d down until current flows)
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

The figures below come from `signoff run signoff/pudscbias.toml` on the schematic netlists (no block is drawn yet).
Each row is judged at the three locked corners unless it names one.

The table lists what the clean-clone CI run of this revision measured (`make test`, which runs
`signoff run signoff/pudscbias.toml`). Every figure comes from the schematic netlists. A dash marks a corner whose
run stopped early or did not finish in that run (see signoff/pending and doc/failures.rst).

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, each output | 0.97 to 1.03 uA | 1.00321 uA | not judged | not judged | met |
| accuracy, each output | 3% at most | 0.010% | 0.334% | 0.434% | open, duty runs incomplete |
| supply | 20 uA at most | 8.93 uA | 9.53 uA | 8.57 uA | met at typical |
| stability, phase margin | 55 deg at least | 78.1 deg | 84.0 deg | 72.9 deg | met |
| mismatch, sigma of 30 samples | 1.5% at most | 0.679% | not judged | not judged | met |
| pad_match (stretch), vpad 0.3 and 0.9 V | 1% at most | 0.029% | 0.059% | 0.265% | met |
| powerdown | 10 nA at most | not judged | not judged | 20.2 nA | missed |
| wake | 20 us at most | - | - | - | open |
| startup, line, ripple | see the limits file | - | - | - | open |
| nonoverlap (project row) | 0.5 ns at least | | | 0.693 ns worst | met |
| early_late (project row) | 0.3 ns at least | | | 0.69 ns worst | met |
| fast_count (project row) | exactly 8 | 8 | 8 | 8 | met |

In an earlier development run (`signoff sim signoff/pudscbias.toml wake --corner typical`, schematic) the wake
settled to 1% in 19 us at typical, and the output bench gave 0.56 to 0.59% error at duty cycles of 45 and 55% at
typical.

Rows not yet met and parts not yet built are listed in signoff/pending, which CI prints.

## 4. Use

Two commands do everything on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | simulates the whole circuit at the typical corner and prints the four output currents (iout_ua) |
| `make test` | installs the Python packages, builds the gm/ID and delay tables, runs the unit tests and the sizing checks, runs `signoff run signoff/pudscbias.toml` and prints signoff/pending; .ci/run calls it |

The sign-off command `signoff` is a required tool. It is installed on the chip machines and is not part of this
project. Its last line is the verdict, and only SIGNOFF PASS is signed off. While work is open the run ends
SIGNOFF OPEN, with every open item on the pending list. ngspice with the kit's compiled models, the IHP SG13G2 kit
under PDK_ROOT, python3 with NumPy and pytest are also needed; `make test` installs the Python packages.

## 5. Simulation time

One whole-circuit transient of the output bench (32 us simulated, backward Euler with a 1 ns step limit) took
1016 s at typical in the clean-clone CI run of this revision, with eight such runs sharing eight cores, which is
32 s per simulated microsecond. The phase logic dominates: its kit cells alone ran at 5 s per microsecond in a
bench of their own. The whole CI run (`make test` from a fresh clone with an empty HOME) took 2667 s and ended SIGNOFF FAIL: the fault check of signoff stopped with an error of its own, and several whole-circuit runs had not finished or had stopped. Both are on signoff/pending.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block and the top level |
| rtl/ | the phase logic's counter and decode in SystemVerilog |
| benches/ | ngspice benches, one per row, and their post-processing |
| sizing/ | gm/ID and delay tables built with ngspice, block sizing and the review checks |
| signoff/ | sign-off configuration, the copied limits and the pending list |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review table and design failures |
