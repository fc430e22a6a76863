* ------------------------------------------------------------------------------
* pudscbias.spice   bias generator top level
* ------------------------------------------------------------------------------

.subckt pudscbias vdd vss vref clk pd test_en test_sel0 test_sel1 iout1 iout2 iout3 iout4 atest couple=0

* always-on control and switched rail
Xenable  vdd vss clk pd en en_b clk_g enable
Xsleep   vdd vss en en_b vdd_sw ready ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4 sleep
Xphases  vdd_sw vss clk_g en ready test_en test_sel0 test_sel1 ph1 ph1d ph2 ph2d fast
+        sel1 sel2 sel3 sel4 phases

* core, start-up and mirror, the OTA input fb closes on x here
Xanalog  vdd vss vref ph1_c ph1d_c ph2_c ph2d_c en en_b fast_c x x gn d vbp
+        sel1 sel2 sel3 sel4 iout1 iout2 iout3 iout4 atest analog

* wire loads
* Phase lines run about 100 um from the logic to the switches, clk and pd
* about 100 um from their pins. The analog block draws its own route.
Cw_clk   clk    vss     20f     ; 100 um from the clk pin
Cw_pd    pd     vss     20f     ; 100 um from the pd pin
Rw_ph1   ph1    ph1_c   15      ; 100 um phase line
Rw_ph1d  ph1d   ph1d_c  15      ; 100 um phase line
Rw_ph2   ph2    ph2_c   15      ; 100 um phase line
Rw_ph2d  ph2d   ph2d_c  15      ; 100 um phase line
Rw_fast  fast   fast_c  15      ; 100 um line, as the phases
Cw_ph1   ph1_c  vss     15f     ; 100 um phase line
Cw_ph1d  ph1d_c vss     15f     ; 100 um phase line
Cw_ph2   ph2_c  vss     15f     ; 100 um phase line
Cw_ph2d  ph2d_c vss     15f     ; 100 um phase line
Cw_fast  fast_c vss     15f     ; 100 um line, as the phases
Cw_atest atest  vss     50f     ; route from the mirror to the pad

* coupling stand-in
* Zero in the product. The coupling row sets it to show the ripple margin
* against charge from a phase line onto vbp at the source gates.
Ccouple  ph2_c  vbp     {couple}

.ends pudscbias
