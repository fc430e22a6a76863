.. ----------------------------------------------------------------------------
.. failures.rst   design failures met while building the circuit
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives what was simulated, what went wrong, its cause and the fix
now in the netlists. The figures come from schematic runs at the corner named.

1. Start-up sink too strong
---------------------------

The first start-up detector used one sg13_lv_nmos of W/L 0.15/40 as its
sink, about 0.36 uA against a replica that carries a quarter of the diode
current. At typical the detector settled at mid-rail, the pull-down stayed
on, and the outputs read 1.68 uA. The sink is now four such devices in series
(about 60 nA), and the output bench with ideal phases read 1.005 uA at
typical.

2. Thin-oxide follower at the fast corner
-----------------------------------------

With a thin-oxide NMOS follower the gate gn sat only 0.08 V above x at
fast_hot, so the OTA's second stage left saturation and the loop gain fell
to 35. The follower is now an sg13_hv_nmos of W/L 10/1 with two fingers,
which holds gn between 0.5 and 0.69 V over the corners.

3. Wake settling beyond the limit
---------------------------------

The first wake runs took 18 to 21 us at slow_cold, for three reasons.

a. The RC sections used 8 pF capacitors, which hang on d through the
   diode's 1/gm and slowed its settling. They are now 2 pF with 306 kOhm
   rppd resistors.
b. The OTA slewed with a 2 uA tail, so x fell to -0.13 V and the follower
   overshot to 2.3 uA. The tail now carries 1 uA.
c. Closing the fast-settle switches straight across the resistors made
   vbp follow the ripple of d, and releasing them froze vbp at whatever part
   of that ripple it held (16 mV peak to peak at slow_cold), a 5 to 7% step
   in the outputs. The fast paths now run through a quarter of each
   resistor, so vbp follows the mean of d four times faster but still
   filtered.

4. Timestep stall at fast edges
-------------------------------

The whole circuit stopped with "timestep too small" at some edges of fast:
at the release of the power-on reset while fast still followed it, and
later at the first falling clock edge after release and at the end of the
count. ngspice named a diode of the analog pad cell, or the nodes clk or
vdd, whichever it tested first, and changing one option or one device only
moved the stall to another deck. One cause was the pair of half-size
charge dummies on each fast-settle switch, whose drain and source were the
same node. The slow_cold output deck stopped at 4.50 us with them and ran
through without them. The dummies are removed, and the complementary switch
halves cancel most of their own charge. Two duty-cycle decks still stopped
near the reset release under second-order gear, so the sign-off options
keep backward Euler (gear of order 1), 1 fF and 10 TOhm at every node
(cshunt, rshunt) and an abstol of 10 pA. The slow_cold output deck still
stopped at a rising clock edge with the capacitive shunt alone, and ran
to 6.3 us with both before the test was cut.

The whole sign-off run then still lost runs at slow_cold and in the line
and startup benches, each stopping 0.4 to 0.5 ns into a clock edge, when
the 1 ns ramp at clk crossed the threshold of the clock gate. The slow_cold
output deck, which stopped at 7.50 us every time, ran to 8 us (the length
tried) once the bench gave clk 200 fF of pin and pad capacitance behind its
1 kOhm, so the harness now carries 200 fF on clk and on pd. A whole
sign-off run with it has not finished yet, so the stall is not known to be
gone; the wake bench at fast_hot ran through with it.

On the way, these bench and netlist changes were made and kept because
they are closer to the real part: the pad cell's global node sub! is tied
to ground, clk and pd carry 20 fF of estimated wire, the harness adds 1 nF
of supply decoupling and 5 pF of board at the pad, and the power-on reset's
output buffer runs from vdd so the load step of the logic it releases
cannot reach its edge.

5. Power-down current at fast_hot
---------------------------------

The first powerdown run at fast_hot read 32.4 nA against the 10 nA limit.
Splitting the supply per block gave enable 18.4 nA, startup 7.6 nA, core
6.0 nA, mirror 0.36 nA and sleep 0.09 nA. Operating-point currents showed
thin-oxide devices sitting across the full supply as the cause: the
start-up's kick_b inverter (5.5 nA), its pull-down on d (4.1 nA, returned by
the core's pull-up of d) and the core's fast inverter (0.5 nA). These are
now thick-oxide devices.

The three always-on kit cells of the enable block leak 4.4 to 5.8 nA each at
fast_hot in a bench of their own (buf_1, inv_1, and2_1, inputs static), so
they alone exceed the limit. The architecture's estimate took the Liberty
figure of the slow 125 C corner. The enable block is now built from
thick-oxide devices (a buffer, an inverter and a NAND with an inverter for
the clock gate, same functions as the three cells), and the powerdown bench
at fast_hot read 5.35 nA (``signoff sim`` of the powerdown bench, schematic)
and 5.40 nA in the clean-clone sign-off run of commit 1158b8d.

6. Wake at slow_cold after the start-up rework
----------------------------------------------

The clean-clone sign-off run with the direct pull of d read a wake of 22 us
at slow_cold (18 us at fast_hot). The runs below used a shortened copy of
the wake deck (power-down 3 us instead of 20 us, 25 or 35 us long, node
voltages saved), on the schematic. The baseline copy gave the same
settling curve as the sign-off run.

The curve showed three causes. The pull-down of d (sg13_hv_nmos 0.3/2)
carried only about 1 uA at slow_cold, so d took 3 us to reach the diode.
While the loop was dead the switched capacitor kept taking 1 pC a cycle
from x, which fell to -0.23 V, the OTA's input pair left saturation, and
the follower later had to return that charge, an overshoot of 75%. Last,
vbp reached d only through the RC sections, and the mirror's cascode bias
(vcas_o sits near 0.47 V until the sink copy on vbp conducts) held the
outputs at zero for another 2 us. After fast fell, the remaining error
decayed with the Elmore time constant of the two sections, about 3 us,
because vbp also carries 1.8 pF of mirror gates.

These changes were tried, each at slow_cold first.

a. Pull-down of 2/0.45: d reached the diode within 0.3 us and x fell only
   to -0.15 V (kept).
b. A transmission gate from d to vbp while the pull is on: vbp and vcas_o
   follow d at once (kept).
c. An injector into gn held on until a replica of the follower conducted.
   With a quarter-size replica the threshold sat above the operating point
   at fast_hot and the injector never let go. With a full-size replica it
   held gn at its threshold for 5 us and x at -50 mV, and the wake did not
   improve (dropped).
d. An OTA mirror load at lower VGS, for input-pair headroom at negative x:
   the DC loop gain fell from 349 to 154 at slow_cold and the wake did not
   improve (dropped).
e. Fast held for 12 cycles instead of 8, so the error left at the end of
   fast is small before the full RC sections take over (kept).

With a, b and e the shortened deck settled to 1% in 17 us at slow_cold.
The clean-clone sign-off run of commit 1158b8d (schematic) read 17, 17 and
16 us at typical, slow_cold and fast_hot.

7. Planted fault patch no longer applied
----------------------------------------

The clean-clone CI run of commit c1d2c1f ended SIGNOFF FAIL: the patch of
the planted fault mirror_source_length failed to apply. That commit had
added a size comment to the line the patch changes, so the patch's context
no longer matched spice/mirror.spice. The patch was made again from the
current netlist. A run of `signoff run signoff/pudscbias.toml --only
faults` then applied it and read function_typical at 1.24 uA on the patched
copy (caught); in that run the unpatched copy, which ran every row, did not
finish within the 60-minute time-out, so the run as a whole ended FAIL. The
clean-clone CI run judges the fault in full. Any edit to a line that a
planted fault changes, a comment included, now means making the patch again.

8. Start-up held on at a 0.5 MHz clock
--------------------------------------

The start-up released once a quarter-size replica of the diode carried more
than four long series sinks, about 0.5 uA of diode current (0.49 uA at
typical, 0.70 uA at ff, -20 C, 1.26 V). At a 0.5 MHz clock the operating
current is 0.45 to 0.55 uA, so the pull on d never let go. A block-level
wake deck (enable, core, start-up and mirror, phases from sources with
100 ps edges) at ff, -20 C, 1.26 V, bcs passives and 0.5 MHz read 1.355 uA
against 0.452 uA. The first rework compared the follower's replica current
with half the diode current. It still locked at 1.247 uA, because the
pull itself raises the diode current and so holds its own release off. The
start-up now releases once an eighth-size replica of the follower carries
more than a fixed 6 to 15 nA, which the pull on d cannot create. The same
deck then read 0.4512 uA against 0.4515 uA.

9. Floating nodes in the start-up sink stack
--------------------------------------------

The four series sinks of the start-up had their gates on en, so in
power-down their three inner nodes floated between off devices. On wake
the gates coupled charge into them and one inner node reached 4.7 V on a
1.2 V supply, after which the solver stopped with "timestep too small" (12
us copy of the output bench, trapezoidal integration, 5 ns step limit). The
stack's gates are now tied to vdd with one enable device at its foot, so
every inner node stays tied to sense in power-down.

10. Solver stops at the power-on reset with longer steps
--------------------------------------------------------

With second-order gear and a 5 ns step limit the whole circuit stopped
0.3 us after wake at typical, where the power-on reset's positive feedback
device (Xsnap, 0.3/0.13) flipped slow_b within picoseconds. A 0.15/2 device
keeps the hysteresis and the clean edge on ready, and the same deck ran
through. At slow_cold a 12 us copy of the output bench still stopped at the
release of ready with 2, 3 and 5 ns limits, under trapezoidal integration
and at reltol 3e-4. With a 1 ns limit it ran through (132 to 138 s for
12 us, against 335 s under backward Euler), but the whole sign-off run with
that setting lost five slow_cold runs and two phases runs, at the release
of ready, when the start-up let go (node fsense) and at the end of the
supply ramp. With trtol=1 the step control shortens the steps ahead of such
an edge. The slow_cold wake and a 16 us output copy ran through at a 5 ns
limit, and the next whole sign-off run ran every deck at every corner, so
the options are now second-order gear, trtol=1 and a 5 ns limit.

11. Wake near its limit after the OTA was resized
-------------------------------------------------

The OTA was resized for a lower random offset (larger pair and mirror, 7.6
pF Miller capacitor). In the block-level wake deck the wake then settled
to 1% in 18, 19 and 18 us at typical, slow_cold and fast_hot, against 16 to
17 us before. The time went into the tail after fast fell, where vbp still
lagged d by about 1 mV and relaxed through the full RC sections. Holding
fast for 15 cycles instead of 12 brought the same deck to 16 us at typical
and slow_cold, and the settle counter now stops at 15, the largest count of
its four bits. The whole circuit (sign-off run of commit bfb196d) still
reads 18, 19 and 18 us, because there x falls to -0.16 to -0.20 V before
the OTA has lifted gn, and the follower's repayment of that charge keeps
the outputs 20 to 30% high through most of fast.

12. Gate current of thin-oxide sinks in power-down
--------------------------------------------------

The first rework tied the gates of the start-up's four thin-oxide sinks to
vdd. Their gate tunnelling current (about 80 nA in all at fast_hot) then
flowed through the power-down clamp of sense, and the powerdown bench read
98.4 nA against 10 nA. The sink is now one thick-oxide device with its gate
on en, and an operating point of the whole circuit in power-down at
fast_hot read 4.2 nA.

13. OTA resize attempts that lost the loop
------------------------------------------

While the OTA was resized for offset (closed-loop operating points and the
loop bench, schematic), a second stage with a large gate on b against a
3.5 pF Miller capacitor was unstable. With the mirror and Xgain2 at
L = 37 um the loop crossed unity gain several times and the phase margin
fell to -115 deg at fast_hot, and a 11.5/32 second stage rang at about
4 MHz in a small wake deck before it settled into a 4 us limit cycle.
Keeping rhigh for the zero resistor with a 7.4 pF Miller capacitor cut the
margin at fast_hot to 63 deg, because rhigh falls to 38 kOhm there while
1/gm of the second stage rises to 88 kOhm. The mirror and Xgain2 now stay at
L = 10 um with moderate gate area, and the zero resistor is rppd, which
stays above 1/gm at every corner.

14. Phases bench blind to missing clamps
----------------------------------------

Once the phases bench ran on the sleep block's rail, a scratch copy with
every clamp deleted still read pd_ok = 1 (peak 21.7 mV, typical), because
in simulation an undriven line simply stays at 0 V. The bench now puts
10 MOhm from every output line to vdd as a stand-in for leakage into an
undriven line. 100 MOhm left only 119.5 mV without clamps at fast_hot, too
thin a margin; with 10 MOhm the clampless copy read a 283 mV peak and
failed, and the real circuit reads 15 to 17 mV. The same bench stopped with
"timestep too small" at the power-on reset's release under a 10 ns step
limit (first cut's Xsnap), and runs with 5 ns.

15. Switched lines beside the filter in the first core layout
-------------------------------------------------------------

The first drawing of the core gave every channel its tracks in the order
the pins came, and put each spine at the mean x of its pins. The extracted
netlist (``signoff extract signoff/core.toml core``) then held 11.3 fF from
fast_b to vbp and 13.7 fF from fast_b to d. The extraction gives one figure
for each pair of nets, so where the coupling sat was not read from it; the
spines of these nets ran side by side over the height of the rows. fast_b
falls by 1.2 V when fast ends, which by the ratio of capacitances would step
vbp by about 4 mV. Each band then held the
switched lines first, then a vss track, then the quiet nets, and the spines
of switched nets moved to the left edge of the block, which left 0.034 fF
from fast_b to vbp.

That order still put the switched lines of a channel's upper band next to
the quiet nets of its lower band (1.5 fF from fast to f1, 1.75 fF to gn),
and the Miller capacitor's bottom plate lay over the fast track (3.1 fF to
cz). With the core drawn so, the wake bench at slow_cold read 20 us against
the 20 us limit in ``signoff run signoff/pudscbias.toml``, one cycle longer
than the schematic (``signoff sim`` of the same bench), and the output rose
by 0.40% of its final current when fast ended, against 0.33% on the
schematic. The upper band now runs in the reverse
order, so switched lines keep to the outer edges of every channel, and the
Miller capacitor moved above the phase channel in place of half of Cx. fast
then couples 0.022 fF to f1 and 0.19 fF to gn, and the same bench reads
19 us (``signoff sim`` and the clean-clone CI run of commit 10fba65), with
the cycle after it 0.90% from the final current (0.96% on the schematic).

16. Rule errors of the first core layout
----------------------------------------

The kit's DRC deck found four faults in the first drawing. The Metal1 pads
of the gate contacts were 0.29 um square, 0.084 um2 against the 0.09 um2
minimum (M1.d). The OTA pair row had its N-well ties only at the ends of
65 um of PMOS (LU.a), so two more ties now sit in the row, one at the
centre of the pair. The Metal2 pads over the contacts of minimum-length
devices were 0.20 um apart (M2.b), and 0.31 um via pads on 0.30 um Metal3
tracks left 0.19 um notches (M3.b). Via pads are now no wider than the wire
that they sit on, and the Metal1 pads are 0.31 um square.

17. Capacitor rows that overlapped
----------------------------------

When the filter and diode capacitors were moved over the device rows to
halve the area (84,500 to about 44,000 um2), the row above the phase channel was
still placed from the height of the device rows alone. It overlapped the
plates below it by 0.4 um and failed MIM.b, MIM.e and TM1.b. That row now
starts 6 um above the highest plate below it.

18. Operating point of the whole circuit at slow_cold
-----------------------------------------------------

With the extracted core, gmin stepping and source stepping fail for the
operating point of the whole circuit at slow_cold, and ngspice takes its
transient operating point instead. The clean-clone CI run of commit 10fba65
notes this for the output, line, wake, startup and loop benches, and for no
bench at typical or fast_hot; the loop deck with the schematic core
converged at slow_cold. In a copy of the loop deck at slow_cold, dropping the
four shorted dummies, the junction areas or the parasitic capacitors did not
remove the fallback, and neither did itl1 = 500, gminsteps = 50 or
srcsteps = 50. Dropping the pre_layout=0 that
the extraction writes on every device, or a gmin of 1e-11 or 1e-13 instead
of 1e-12, let gmin stepping converge there, but gmin = 1e-13 did not help the
output, line or wake decks. No fix is in. The loop bench's margins at
slow_cold lie within 0.8 deg of the schematic's, and the transient benches
start in power-down and are measured 28 us or more after release.

The first operating point of the loop deck at slow_cold, taken with every
switch open, lands at x = -0.33 V with 0.37 uA in the output. The operating
points that the loop's AC analyses start from, with ph1 or ph2 closed, were
printed in a copy of the deck and sit at x = -0.6 mV with 1.10 uA in the
output, so the margins are taken around the regulating loop.

19. Port buffers of the routed phase logic
------------------------------------------

With the stock flow's buffers on the ports of the phase logic, the phases
bench stopped at typical with 'timestep too small' at 19.72 us, where the
power-on reset releases the logic. A copy of the routed netlist without
them ran through. The flow now leaves the ports unbuffered
(DONT_BUFFER_PORTS = 1). This rests on one failing and one passing run, so
the stall may come back with another change to the netlist.

20. End count of the phases bench at slow_cold
----------------------------------------------

The phases bench set the counter to its end count with .ic on the
flip-flops, so that its first wake tests the reset from that count. At
slow_cold the operating point of the deck needs ngspice's transient
operating point, which drops the .ic, and an operating point of the
hand-written counter there ended with run and the lowest bit at 0 V. The
first wake at slow_cold therefore started from a count of 0, and its
fast_count of 15 did not test the reset from the end count. The deck now
wakes first from a collapsed rail and counts to the end count, and the wake
after the short power-down counts only if every flip-flop of the counter is
still set just before that power-down.

21. Error terms above their budget lines
----------------------------------------

The model's block runs (model_terms bench, extracted core, clean-clone CI
run of commit bb14e80) put two terms above their lines of the error budget.

Sampling. In the closed-loop core, x at the opening of ph2 lies 3.6 mV above
its average at typical, so the sampling term reads 0.73%, and 0.92 and 0.54%
at slow_cold and fast_hot, against 0.5%. The budget assumed Cx of 15 to
20 pF, and Cx is 14.7 pF. Three attempts added a third plate to Cx in
trial copies of the schematic core (model_terms and wake benches at
slow_cold, where the term is largest; the schematic core read 0.93% there).

.. list-table::
   :header-rows: 1

   * - Cx
     - sampling at slow_cold
     - wake at slow_cold
   * - 18.4 pF
     - 0.64%
     - not run
   * - 20.1 pF
     - 0.54%
     - 21 us, peak ratio 1.43
   * - 22.1 pF
     - 0.46%
     - 21 us

The wake limit is 20 us, and the drawn core takes 19 us at slow_cold. At
20.1 pF the wake's overshoot rose to a peak ratio of 1.43, against 1.28 on
the schematic core, and none of the three values met both rows. At 22.1 pF
the phase margin at fast_hot also fell from 72.2 to 58.9 degrees on the
schematic. The row stays on the pending list with its figures, and the
accuracy rows hold with 0.49, 0.68 and 0.18% of error in the clean-clone CI
run of commit b5f010a (extracted core).

Leakage. At fast_hot about 250 pA of gate current of the mirror devices
flowed back to d through the two 306 kOhm filter resistors, and the leakage
term read -0.23% against 0.2%. Three attempts changed the filter in trial
copies of the schematic core. Each was run with the model_terms bench at
fast_hot, the wake bench at slow_cold and, for the last two, the output bench
at fast_hot for the ripple. The schematic core read -0.23%, 19 us and
0.56% in the same benches.

.. list-table::
   :header-rows: 1

   * - Filter
     - leakage at fast_hot
     - wake at slow_cold
     - ripple at fast_hot
   * - 153 kOhm, 4 pF
     - -0.14%
     - 20 us
     - not run
   * - 153 kOhm, 2 pF
     - -0.14%
     - transient stopped at 5.7 us, timestep too small
     - 1.57%
   * - 214 kOhm, 2 pF
     - -0.17%
     - 19 us
     - 0.98%

The third is in: both resistors are now 214 kOhm, and the fast-settle paths
stay at 77 kOhm. The model's filter replica, the ratio bench, the release
bench's stand-in and the noise check of the resistor follow. In the clean-clone CI run of commit b5f010a
(extracted core), the leakage term reads -0.08, -0.04 and -0.17% at typical,
slow_cold and fast_hot, the ripple 0.82 to 0.84%, and the wake 17, 19 and
17 us.

22. Injected charge at the sign-off tolerance
---------------------------------------------

The switch deck of the model integrates the current of the source that
holds x at 0 V over whole cycles. In the trial runs of the model bench at
typical, before commit bb14e80, the sign-off reltol of 1e-4 put that charge
0.18% low, and the model then missed the whole circuit by 0.26%. The deck
now runs with reltol = 1e-6 and tighter absolute tolerances, and the model
row reads 0.05 to 0.15% in the CI run of commit bb14e80.

23. Core of the routed phase logic too small for the stock grid
---------------------------------------------------------------

The 32 cells of the phase logic need little area, but
the stock power grid of the flow places its TopMetal straps 13.6 um into
the core, and in the trial runs of the flow a core below about 54 um failed
in the grid step. The flow now sets a core utilisation of 12%, which gives a
58 um core in a 94.9 um die, and the 800 fill cells that take the spare
area are left out of the SPICE netlist.

24. Two fault builds of the layout at once
------------------------------------------

The project's CI run of commit ffa1263 failed in the planted faults. The
sign-off command built the two layout faults at the same time. One build
stopped in the kit's PCell library, and the other in layout/core.py, the
step after KLayout. The PCell library writes each
preprocessed module to the temporary folder as NAME_pre.py and deletes it
after loading, so two KLayout runs that share /tmp delete each other's
files. KLayout then exits 0 without writing the device library, and the next
step fails on the missing file. Here, 22 concurrent runs of layout/devices.py
sharing /tmp (one round of four and three of six) gave one such failure. 24
runs in four rounds of six, each with a temporary folder of its own, all
wrote the whole library. The Makefile now gives each run a folder of its
own, and fails when KLayout wrote no device library.

25. Estimated wire loads left in the drawn mirror
-------------------------------------------------

The first LVS of the drawn mirror failed on the four capacitors that stood
for its wiring in spice/mirror.spice, because the sign-off LVS refuses ideal
elements in a drawn block. They were removed once the mirror was drawn, and
the 50 fF of the route from the mirror to the pad moved to the top level,
which is not drawn yet. A scratch copy of the schematic without them matched
first, and the configuration of the mirror then ended SIGNOFF PASS.

26. Block benches on the children of a drawn parent
---------------------------------------------------

The first runs with the analog block in the top level simulated the core's
schematic in the loop and model benches, which still instantiated the core,
the start-up and the mirror one by one. A listed parent hides the layouts of
its children, so the loop bench read a DC gain of 2,061 against 1,671 on the
extracted core at typical. Every bench that holds the core now instantiates
the analog block, and the loop bench read 1,671 again on its flat
extraction. The benches of the mirror alone (ratio, mismatch, testpad) and
of the start-up alone (release) simulate schematics in the whole
configuration, and their own configurations run them on the extracted block.

27. Planted mirror fault in the drawn array
-------------------------------------------

The planted fault mirror_source_length was first written to shorten the
third source device in the layout script as well, so that LVS would still
match. The shorter halves moved the array's pins, and the mirror script's
own clash check stopped the build on the Metal2 drops of src4 and src1. The
fault stays a slip in the schematic alone, which the ratio bench simulates in
the whole configuration.

28. Switch deck stalled on the mirror's outputs
-----------------------------------------------

With the analog block in the switch deck of the model, its five outputs
first sat straight on ideal sources. The transient stopped 0.5 us in with
"timestep too small" on the atest source, with every output off because the
follower is held off in that deck. Each output now reaches its source
through 100 ohm, as in the harness.

29. Start-up injector too strong
--------------------------------

An injector of 1/1 um, about 17 times the drawn 0.3/5 um, was tried to lift
gn faster on wake at slow_cold. gn jumped to 1.0 V, the follower replica
released the start-up before the pull on d had brought the OTA's tail to
life, and the outputs took 15 us to start and settled 6.4% high within the
record. The injector stays at 0.3/5 um.

30. Wake above the aimed margin
-------------------------------

With pd released at the worst phase of the clock, the wake row reads 18 us
at slow_cold on the extracted analog block, and 19.2 us on schematic copies
of the blocks, against the 17 us that would leave 3 us of margin. The record
at slow_cold shows where the time goes. The OTA's tail takes its bias from
d, so gn stays near 0.33 V until the start-up has pulled d below about
0.7 V, 2.5 us after release. gn then rises at about 50 mV/us, the switched
capacitor meanwhile pumps x down to -0.2 V, and the follower's recovery of
that charge leaves a 24% overshoot 9 us after release, which the loop
removes with a time constant of about 2.3 us. The fast-settle paths are not
the limit there, since the filter's own time constants are under 1 us.
Four changes were run at slow_cold in scratch copies, with the start-up and
the sleep block as schematics, and the settling read from one-cycle averages
slid in 50 ns steps:

.. list-table::
   :header-rows: 1

   * - Change
     - Settling
     - Peak ratio
     - Lowest x
   * - none
     - 19.2 us
     - 1.27
     - -0.198 V
   * - pull on d 1/1 um instead of 0.3/1 um
     - 18.5 us
     - 1.24
     - -0.184 V
   * - as above, and the reset delay capacitor 0.22 instead of 0.6 pF
     - 18.45 us
     - 1.24
     - -0.185 V
   * - as above without the reset change, injector 0.3/2 um
     - 18.55 us
     - 1.23
     - -0.151 V
   * - pull on d 2/1 um
     - 18.5 us
     - 1.26
     - -0.180 V

None reached 17 us. The pull of 1/1 um was then run at typical and fast_hot
on schematic copies of the whole circuit. Both read 17 us as the unchanged
circuit does, and at fast_hot the stronger pull drags d below its final value,
so the peak ratio rose from 1.23 to 1.53. The circuit was left as it was,
since 0.7 us at slow_cold does not pay for that overshoot, nor for the risk of
solver stops at the power-on reset's edge with a faster reset (note 10). The aim stays
open on signoff/pending with these figures, and the larger Cx that the
sampling term needs (note 21) waits for it.

31. Bottom plate below its limit on the start-up at slow_cold
-------------------------------------------------------------

Judged over the whole start-up record, the bottom plate of the switched
capacitor fell to -0.329 V at typical and at slow_cold against the -0.3 V of
the bottom_plate rows, and to -0.286 V at fast_hot (startup bench on the
extracted analog block). The lowest point comes 0.5 us after the supply ramp
ends. The phase logic starts on its switched rail about 15 us into the ramp,
while the start-up has not yet engaged, so the switched capacitor pumps x down
to -0.22 V before the follower conducts, and each ph2d edge takes the plate
a further 60 mV below x. In normal operation the lowest value is -0.19 to
-0.24 V. A junction at -20 C conducts only near 0.7 V, so nothing is injected
into the substrate at -0.33 V.

Three changes were run at slow_cold on schematic copies of the blocks, where
the unchanged circuit read -0.317 V on the start-up and 19.0 us on the wake.
Each added a clamp from x to vss, gated by the inverse of inj_b, so that x
stays near 0 V while the start-up waits for the follower.

.. list-table::
   :header-rows: 1

   * - Change
     - Lowest plate, start-up
     - Outputs at the end of the wake record
   * - clamp of 2/0.5 um
     - not read, x fell to -0.25 V
     - 70% low, the follower never conducted
   * - clamp of 0.3/5 um
     - -0.305 V
     - 80% low
   * - clamp of 0.3/5 um, injector 0.3/2 um
     - -0.304 V
     - 80% low

With x held within 40 mV of vss, the OTA sees almost no error. gn then rose
at about 25 mV/us and stalled near 0.6 V, where the follower's replica still
carries less than its reference, so the start-up never let go. On the ramp
the clamp also comes too late, because x is pumped before the start-up
engages. The pump down of x is what turns the follower on at slow_cold, and
the row stays open on signoff/pending with these figures.

32. Accuracy under mismatch with the switched terms
---------------------------------------------------

The offset bench held x with the mean resistor of the switched capacitor,
and its 30 samples read 2.56% against 3% in the CI run of commit b5f010a.
Each sample now runs switched at duty 0.45 and 0.55 from its own operating
point. In a single run of 30 samples at typical on the extracted analog
block, the worst output of each sample averaged 1.74% with a sigma of
0.57%, so mean plus three sigma reads 3.47%. The records at duty 0.45 carry
the sampling term of x, about +1.1% on average, and the mismatch of the OTA
and of the array spreads the samples by about 0.6%. The sampling term falls
with a larger Cx (note 21). Three attempts added a third plate to Cx: in a
copy of the offset deck on the extracted block for the accuracy, with the
same plate in copies of the wake deck at slow_cold and of the loop deck at
fast_hot, and for the stronger pull on schematic copies of the blocks.

.. list-table::
   :header-rows: 1

   * - Change
     - accuracy_mismatch
     - wake at slow_cold
     - phase margin at fast_hot
   * - none
     - 3.47%
     - 18 us
     - 70.2 deg
   * - Cx 18.4 pF
     - 2.98%
     - 19 us
     - 64.2 deg
   * - Cx 22.1 pF
     - 2.73%
     - 20 us, peak ratio 1.45
     - 57.1 deg
   * - Cx 18.4 pF, pull on d 1/1 um
     - not run
     - 19 us on the schematic, against 20 us with Cx alone and 19 us unchanged
     - not run

Each plate that meets the row costs the wake one to two microseconds at
slow_cold, where the aim of 3 us of margin is already missed (note 30), and
18.4 pF meets it with 0.02% to spare. The stronger pull gives that
microsecond back, but it raised the overshoot at fast_hot to a peak ratio of
1.53 (note 30). None of the three was taken into the netlist, and the row
stays open on signoff/pending with these figures.

33. Injection term over its line
--------------------------------

The switch deck of the model now holds the analog block, with the mirror's
diode on d and its gates and Xc2 on vbp, where it held the core with a
source on d and a capacitor for the gates. In the clean-clone CI run of
commit e92af01, model_injection read +0.058% at fast_hot against its 0.05%
line, and +0.044 and +0.047% at typical and slow_cold. Three changes of the
switch deck were run on the extracted block (model_terms bench, single runs).

1. Tighter tolerances on the unchanged deck (reltol 1e-7, a 1 ns step limit,
   eight cycles) did not converge. With the follower held off, the start-up
   never lets go, and from about 3 us it pulls d by about 40 mV every second
   cycle. The charge of a cycle then swings between 0.889 and 0.918 pC
   against 0.903 pC at fast_hot, and the two-cycle window of the deck had
   taken one quiet cycle and the first disturbed one.
2. d is now held at its closed-loop average through 1 kOhm. The charge of
   successive cycles then agreed to six digits, and the term converged:
   +0.010% at reltol 1e-6 and +0.018% at 1e-7 and 1e-8 at fast_hot.
3. The deck also counted the current that x takes with the switches idle
   (212 pA at fast_hot, the OTA's input current), which the leakage term
   already holds. It is now read in the first ph1 and taken off, and the
   deck runs at reltol 1e-7. The select lines reach their source through
   1 kOhm, because an ideal source stopped the transient at fast_hot.

The term now reads +0.0545, +0.0519 and +0.0412% at typical, slow_cold and
fast_hot. The rest is real. Magic puts 3.78 fF of wiring capacitance between
the top and bottom plates of the switched capacitor, and removing that one
element moved the charge by exactly 3.78 fF times Vref (+0.19% at typical).
The switches' own charge takes back -0.13%. The kit's model of cap_cmim
already holds a perimeter term of 0.04 fF/um, 5.8 fF for this plate, so the
extracted element may count the same fringe twice. That was not settled,
and the row stays open on signoff/pending with these figures.

34. Solver settings tried for a shorter run
-------------------------------------------

Most of a whole-circuit transient goes into the few nanoseconds after each
clock edge, where the phase logic and the switches take steps of about 10 ps
(about 1,000 time points a clock period at trtol=1). Copies of the wake and
start-up decks at slow_cold with trtol=4 stopped with "timestep too small",
the wake at 5.67 us on the supply node as the power-on reset let go, and the
start-up at 18.6 us in a diode of the pad cell. A copy of the phases deck
with the default trtol stopped at the same reset. With trtol=2 both ran
through with the figures of trtol=1 (wake 18 us, start-up 19 us, bottom plate
-0.329 V) and 18% fewer time points, but took as long. trtol stays at 1.
The KLU solver ran a 6 us copy of the output deck at typical in 90 s against
111 s with ngspice's default solver, with the same currents to six digits,
so every deck now selects it. The noise decks of the model select the
default solver again, because .noise is wrong under KLU, and so does the
start-up deck: in the clean-clone CI run of commit d2e9564 its ramp at
typical stopped under KLU at 13.3 us with "timestep too small" in a diode of
the pad cell, where the default solver had run through at every corner.
