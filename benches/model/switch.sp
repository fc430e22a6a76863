model switch: extracted core with x held at 0 V, charge per cycle
* ------------------------------------------------------------------------------
* switch.sp   charge of the switched capacitor and its switches
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@

* Tight tolerances, because the charge is read as the integral of the x
* source's current. At the sign-off reltol of 1e-4 it came out 0.18% of
* C*Vref lower at typical than at 1e-6, and 1e-5 still left 0.03%. At
* fast_hot 1e-6 read 0.007% below 1e-7, and 1e-8 moved it by another 0.001%.
.option reltol=1e-7 abstol=1e-15 chgtol=1e-19 vntol=1e-10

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

* core, start-up and mirror with x held at 0 V and the follower held off
* through gn, so the x source takes the charge that the switches and the
* capacitor move
Vsel    sel_s  0      0
Rsel    sel_s  sel    1k                                       ; select output, an ideal source stalls at fast_hot
Xanalog vdd 0 vref ph1_c ph1d_c ph2_c ph2d_c en en_b fast_c x x gn d vbp sel sel sel sel o1 o2 o3 o4 o5
+       analog
Vload   load   0      {vload}
Rw1     o1     load   100                                      ; output wire, as the harness
Rw2     o2     load   100                                      ; as Rw1
Rw3     o3     load   100                                      ; as Rw1
Rw4     o4     load   100                                      ; as Rw1
Rwat    o5     load   100                                      ; as Rw1
Vx      x_s    0      0
Rx      x_s    x      10                                       ; low source impedance, x moves by microvolts
Vgn     gn_s   0      0
Rgn     gn_s   gn     1k                                       ; overrides the OTA output

* d held at its closed-loop average
* With the follower off the start-up never lets go. On a free d it pulls d
* by about 40 mV every two cycles, and the charge of a cycle swings by up to 1.6%.
* At d_v the diode sense stays high and the pull stays off.
Vd      d_s    0      @d_v@
Rd      d_s    d      1k                                       ; an ideal source on d stalls at the ph1 edge

.control
set num_threads=1
save i(vx)
tran 0.5n @tstop@ 0 5n
meas tran charge integ i(vx) from=@tstart@ to=@tstop@
meas tran idle avg i(vx) from=@tidle_start@ to=@tidle_stop@
echo "switch_charge_c = $&charge"
echo "switch_idle_a = $&idle"
.endc
.end
