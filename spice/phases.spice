* ----------------------------------------------------------------------------
* phases.spice   non-overlap phases, settle counter and test decode
* ----------------------------------------------------------------------------
* Hand-written from sg13g2_stdcell cells. The counter and the test decode
* implement rtl/phases.sv with FAST_CYCLES = 8.

.subckt phases vdd_sw vss clk_g en ready test_en test_sel0 test_sel1
+ ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
* Each phase runs NOR, delay, early output, delay, late output, and its late
* output is fed back to the other NOR through a third delay. dlygate4sd3 is
* the shortest kit delay that still gives 0.3 ns at fast_hot.

xclk_inv   clk_b     clk_g                  vdd_sw vss sg13g2_inv_1
xen_inv    en_n      en                     vdd_sw vss sg13g2_inv_1

* clock-high phase
xnor1      start1    clk_b     late2_fb     vdd_sw vss sg13g2_nor2_1
xdly1      ph1       start1                 vdd_sw vss sg13g2_dlygate4sd3_1
xdly1d     ph1d      ph1                    vdd_sw vss sg13g2_dlygate4sd3_1
xfb1       late1_fb  ph1d                   vdd_sw vss sg13g2_dlygate4sd3_1

* clock-low phase, held off while en is low
xnor2      start2    clk_g     late1_fb en_n vdd_sw vss sg13g2_nor3_1
xdly2      ph2       start2                 vdd_sw vss sg13g2_dlygate4sd3_1
xdly2d     ph2d      ph2                    vdd_sw vss sg13g2_dlygate4sd3_1
xfb2       late2_fb  ph2d                   vdd_sw vss sg13g2_dlygate4sd3_1

* ----------------------------------------------------------------------------
* Settle counter
* ----------------------------------------------------------------------------
* Counts clk_g rising edges from 0 and stops at 8 (q3 set). Reset is held
* while en or ready is low, so the count never starts from the state the
* flip-flops powered up in.

xreset     reset_b   en        ready        vdd_sw vss sg13g2_and2_1

xnext0     d0        q0        q3           vdd_sw vss sg13g2_nor2_1
xnext1     d1        q1        q0           vdd_sw vss sg13g2_xor2_1
xcarry1    carry1    q1        q0           vdd_sw vss sg13g2_and2_1
xnext2     d2        q2        carry1       vdd_sw vss sg13g2_xor2_1
xnext3     d3        q2        carry1   q3  vdd_sw vss sg13g2_a21o_1

xbit0      q0 q0_n   clk_g     d0  reset_b  vdd_sw vss sg13g2_dfrbp_1
xbit1      q1 q1_n   clk_g     d1  reset_b  vdd_sw vss sg13g2_dfrbp_1
xbit2      q2 q2_n   clk_g     d2  reset_b  vdd_sw vss sg13g2_dfrbp_1
xbit3      q3 q3_n   clk_g     d3  reset_b  vdd_sw vss sg13g2_dfrbp_1

xfast      fast      reset_b   q3_n         vdd_sw vss sg13g2_and2_1

* ----------------------------------------------------------------------------
* Test decode
* ----------------------------------------------------------------------------

xtest      test_n    test_en   en           vdd_sw vss sg13g2_nand2_1
xsel0_inv  sel0_n    test_sel0              vdd_sw vss sg13g2_inv_1
xsel1_inv  sel1_n    test_sel1              vdd_sw vss sg13g2_inv_1

xsel1      sel1      test_n    test_sel1 test_sel0  vdd_sw vss sg13g2_nor3_1
xsel2      sel2      test_n    test_sel1 sel0_n     vdd_sw vss sg13g2_nor3_1
xsel3      sel3      test_n    sel1_n    test_sel0  vdd_sw vss sg13g2_nor3_1
xsel4      sel4      test_n    sel1_n    sel0_n     vdd_sw vss sg13g2_nor3_1

.ends phases
