model loop: extracted core with its phases from sources, loop closed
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

* core and start-up, the OTA input fb closed on x
Xcore   vdd 0 vref ph1_c ph1d_c ph2_c ph2d_c en en_b fast_c x x gn d vcas vbp core
Xstart  vdd 0 d gn vbp en en_b startup

* mirror stand-in: its gates on vbp and its cascode bias on vcas
Rw_vbp  vbp    vbp_m  30                                       ; 200 um line, as the top level
Cw_vbp  vbp_m  0      30f                                      ; as Rw_vbp
Cgates  vbp_m  vdd    1p                                       ; gates of the four sources and the sink copy
Vcas    vcas_s 0      @vcas@
Rcas    vcas_s vcas   10k                                      ; replica stack of the mirror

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
