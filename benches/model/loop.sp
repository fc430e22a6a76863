model loop: core and mirror with the phases from sources, loop closed
* ------------------------------------------------------------------------------
* loop.sp   closed-loop core, sampling of x and ripple of d
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1                                        ; supply route
Cdd     vdd    0      1n                                       ; as the harness
Vref    vref_s 0      {vref}
Rref    vref_s vref   100                                      ; reference source, as the harness
Cref    vref   0      10p                                      ; as the harness
Ven     en_s   0      {vdd}
Ren     en_s   en     1k                                       ; enable block output
Venb    enb_s  0      0
Renb    enb_s  en_b   1k                                       ; as Ren
Vfast   fast_s 0      0
Rfast   fast_s fast   1k                                       ; phase logic output

@phases@

* core, start-up and mirror, the OTA input fb closed on x, outputs at vload
Vsel    sel    0      0
Xanalog vdd 0 vref ph1_c ph1d_c ph2_c ph2d_c en en_b fast_c x x gn d vbp sel sel sel sel o1 o2 o3 o4 o5
+       analog
Vo1     o1     0      {vload}
Vo2     o2     0      {vload}
Vo3     o3     0      {vload}
Vo4     o4     0      {vload}
Vo5     o5     0      {vload}

* The operating point is taken in ph1 with the switched capacitor's mean
* current drawn from x, so the loop starts near its final state. That
* current is ramped off before the first ph2.
Iinit   x      0      PWL(0 @iinit@ 20n 0)

.control
set num_threads=1
save v(x) v(d) v(gn) v(ph2)
tran 0.5n @tstop@ 0 5n
linearize v(x) v(d) v(gn) v(ph2)
wrdata loop_wave.txt v(x) v(d) v(gn) v(ph2)
.endc
.end
