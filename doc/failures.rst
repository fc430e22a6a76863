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

4. Timestep stall at power-on reset release
-------------------------------------------

The whole circuit stopped with "timestep too small" at 2.28 us in the output
bench at typical, the instant the power-on reset released the settle
counter, and later at clock edges. ngspice named a diode of the analog pad
cell or the node clk. Three causes were found and fixed.

a. The pad cell ties its clamp gate resistors to the global node sub!,
   which had no path to ground. The harness now ties sub! to ground.
b. clk and pd were driven through 1 kOhm into bare gate inputs, a node with
   a picosecond time constant. The top level now carries 20 fF of
   estimated wire on each, as for its other long nets.
c. The pad's large ESD diodes failed the current test of Newton's method at
   the default abstol of 1 pA. The sign-off options set abstol to 10 pA,
   a thousandth of the power-down limit, and the same deck then ran through.

The power-on reset also received a feedback device (Xsnap), so its output
makes one clean edge however slowly the rail rises.
