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

The figures below come from `signoff run signoff/pudscbias.toml`, run by `make test` in a clean clone with an
empty HOME (the CI run of commit 1158b8d, 2026-12-24, verdict SIGNOFF OPEN). The clean-clone CI run of commit
556ca44, after a comment change to the netlists and a remade fault patch, read every figure below again, and the
commits after that change only comments and documents. Every figure comes from the schematic
netlists; no block is drawn or extracted yet. Each row is judged at the three locked corners unless it names one.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical, each output | 0.97 to 1.03 uA | 1.00266 uA | not judged | not judged | met |
| accuracy, worst output against the corner's own Vref·fck·C | 3% at most | 0.045% | 0.139% | 0.460% | met |
| accuracy_duty, clk duty 45% / 55% | 3% at most | 0.507% / 0.650% | 0.662% / 0.445% | 0.113% / 1.080% | met |
| ripple, peak to peak over the mean | 2% at most | 0.527% | 0.495% | 0.631% | met |
| supply | 20 uA at most | 8.94 uA | 9.52 uA | 8.64 uA | met (judged at typical) |
| stability, phase margin, worse of the two phases | 55 deg at least | 78.0 deg | 84.0 deg | 72.9 deg | met |
| mismatch, sigma of 30 samples | 1.5% at most | 0.679% | not judged | not judged | met |
| pad_match (stretch), worse of vpad 0.3 and 0.9 V | 1% at most | 0.029% | 0.059% | 0.265% | met |
| powerdown | 10 nA at most | not judged | not judged | 5.40 nA | met |
| wake, pd falling to 1% | 20 us at most | 17 us | 17 us | 16 us | met |
| startup, supply ramp to 1% | 50 us at most | 10 us | 12 us | 7 us | met |
| line, 1.14 to 1.26 V | 1% at most | 0.0144% | 0.0262% | 0.0009% | met |
| nonoverlap (project row) | 0.5 ns at least | 0.789 ns | 0.94 ns | 0.69 ns | met |
| early_late (project row) | 0.3 ns at least | 0.768 ns | 0.90 ns | 0.695 ns | met |
| fast_count (project row) | exactly 12 | 12 | 12 | 12 | met |
| phases_powerdown (project row) | every phase, fast and select output below 0.1 V with en low | yes | yes | yes | met |

The sign-off notes that the operating points of the output, line and wake benches converged only through
ngspice's transient fallback. The output bench measures from 27 us, later than the 17 us that the wake row takes
from a full power-down; nothing more about the starting state of those benches was checked.

The rows of the Python model, the Icarus logic bench, the OpenROAD flow of the phase logic and the own layout
rules are not built yet. They and the other parts not yet built (drawn core, datasheet, further planted faults)
are listed in signoff/pending, which CI prints.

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

One whole-circuit transient of the output bench (32 us simulated, 1 ns step limit) took 984 s at typical in the
clean-clone CI run of commit 1158b8d, with eight such runs sharing eight cores: 31 s per simulated microsecond.
The phase logic's kit cells take most of it. The whole CI run (`make test` from a fresh clone with an empty HOME,
`.ci/run`) took 3812 s of wall time on eight cores (4296 s for commit 556ca44) and ended SIGNOFF OPEN: every
transistor row is met on the schematic, and the rows and parts not built yet stand on signoff/pending.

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
