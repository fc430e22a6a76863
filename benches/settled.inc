* ------------------------------------------------------------------------------
* settled.inc   whole circuit started from its balanced loop
* ------------------------------------------------------------------------------
* The including deck holds pd low from t = 0, sets .param vstart to the supply
* at t = 0 and .param preset, includes harness.inc first and sets Vmean
* before its transient.

* mean current of the switched capacitor
* Bmean draws C*fck*(vref + Vx) from x, as the switched capacitor does on
* average, so the operating point is that of the balanced loop. Vmean holds
* fck*C of the replica capacitor, read at the corner before the record, and
* starts at the drawn 2.0 pF only so that the reading has a loop to bias.
* Vhold lets go within 1 ns of t = 0, where the first ph1 begins.
Vmean   gmean  0      {fclk * 2p}
Vhold   hold   0      PWL(0 1 1n 0)
Bmean   xdut.x 0      I = v(gmean) * v(hold) * (v(xdut.x) + {vref})

* settle counter at its preset, run set
* fast holds from t = 0 to the count of 15, while the OTA loop takes up its
* switched waveform and the filter follows d four times faster. The operating
* point holds each slave latch of the flip-flops, and the master of run, whose
* clock is high at t = 0. ngspice's last fallback, the transient operating
* point, drops every .ic, so the including deck fails when fast does not fall
* in time.
.param bit0 = {preset - 2 * floor(preset / 2)}
.param bit1 = {floor(preset / 2) - 2 * floor(preset / 4)}
.param bit2 = {floor(preset / 4) - 2 * floor(preset / 8)}
.param bit3 = {floor(preset / 8) - 2 * floor(preset / 16)}
.ic v(xdut.xphases.xlogic.xcount_0___dffe_pn0n_.net5)={vstart * bit0} v(xdut.xphases.xlogic.xcount_0___dffe_pn0n_.net2)={vstart * (1 - bit0)}
.ic v(xdut.xphases.xlogic.xcount_1___dffe_pn0n_.net5)={vstart * bit1} v(xdut.xphases.xlogic.xcount_1___dffe_pn0n_.net2)={vstart * (1 - bit1)}
.ic v(xdut.xphases.xlogic.xcount_2___dffe_pn0n_.net5)={vstart * bit2} v(xdut.xphases.xlogic.xcount_2___dffe_pn0n_.net2)={vstart * (1 - bit2)}
.ic v(xdut.xphases.xlogic.xcount_3___dffe_pn0n_.net5)={vstart * bit3} v(xdut.xphases.xlogic.xcount_3___dffe_pn0n_.net2)={vstart * (1 - bit3)}
.ic v(xdut.xphases.xlogic.xrun__dff_nn0_.net5)={vstart}             v(xdut.xphases.xlogic.xrun__dff_nn0_.net2)=0
.ic v(xdut.xphases.xlogic.xrun__dff_nn0_.net4)={vstart}             v(xdut.xphases.xlogic.xrun__dff_nn0_.net6)=0
