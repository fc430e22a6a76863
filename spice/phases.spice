* ----------------------------------------------------------------------------
* phases.spice   non-overlap phases, settle counter and test decode
* ----------------------------------------------------------------------------
* Hand-written from sg13g2_stdcell cells. The counter and the test decode
* implement rtl/phases.sv with FAST_CYCLES = 15. Every cell is the kit's
* drive-1 variant, because each drives only a few gates and short local wires.

.subckt phases vdd_sw vss clk_g en ready test_en test_sel0 test_sel1
+ ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
* The start gate of each group drives its early phase, and two dlygate4sd3
* cells behind it make the late phase. The early phase thus closes and opens
* two delay cells ahead of the late one, so the bottom plate is switched
* first and never floats while the top plate moves. The other group starts
* only once this late phase has passed two more delay cells. Holding it off
* on the late phase itself would leave one gate delay of non-overlap.

xclk_inv   clk_b     clk_g                  vdd_sw vss sg13g2_inv_1
xen_inv    en_n      en                     vdd_sw vss sg13g2_inv_1

* clock-high group
xstart1    ph1       clk_b     hold2        vdd_sw vss sg13g2_nor2_1
xlate1a    late1     ph1                    vdd_sw vss sg13g2_dlygate4sd3_1
xlate1b    ph1d      late1                  vdd_sw vss sg13g2_dlygate4sd3_1
xhold1a    wait1     ph1d                   vdd_sw vss sg13g2_dlygate4sd3_1
xhold1b    hold1     wait1                  vdd_sw vss sg13g2_dlygate4sd3_1

* clock-low group, held off while en is low
xstart2    ph2       clk_g     hold1  en_n  vdd_sw vss sg13g2_nor3_1
xlate2a    late2     ph2                    vdd_sw vss sg13g2_dlygate4sd3_1
xlate2b    ph2d      late2                  vdd_sw vss sg13g2_dlygate4sd3_1
xhold2a    wait2     ph2d                   vdd_sw vss sg13g2_dlygate4sd3_1
xhold2b    hold2     wait2                  vdd_sw vss sg13g2_dlygate4sd3_1

* ----------------------------------------------------------------------------
* Settle counter
* ----------------------------------------------------------------------------
* Counts clk_g rising edges from 0 and stops at 15, the full count of four
* bits. Reset is held while en or ready is low, so the count never starts
* from the state the flip-flops powered up in.

xreset     reset_b   en        ready        vdd_sw vss sg13g2_and2_1

* Release is taken on a falling clk_g edge, because ready rises at any time
* and a release just ahead of a rising edge could let that edge count or not.
xrelease   run       clk_b     vdd_sw  reset_b  vdd_sw vss sg13g2_dfrbpq_1

* count enable, low at 15
xstop      counting  q3        q2   q1  q0  vdd_sw vss sg13g2_nand4_1
xnext0     d0        q0        counting     vdd_sw vss sg13g2_xor2_1
xcarry1    carry1    q0        counting     vdd_sw vss sg13g2_and2_1
xnext1     d1        q1        carry1       vdd_sw vss sg13g2_xor2_1
xcarry2    carry2    q1        carry1       vdd_sw vss sg13g2_and2_1
xnext2     d2        q2        carry2       vdd_sw vss sg13g2_xor2_1
xcarry3    carry3    q2        carry2       vdd_sw vss sg13g2_and2_1
xnext3     d3        q3        carry3       vdd_sw vss sg13g2_xor2_1

xbit0      q0        clk_g     d0   run     vdd_sw vss sg13g2_dfrbpq_1
xbit1      q1        clk_g     d1   run     vdd_sw vss sg13g2_dfrbpq_1
xbit2      q2        clk_g     d2   run     vdd_sw vss sg13g2_dfrbpq_1
xbit3      q3        clk_g     d3   run     vdd_sw vss sg13g2_dfrbpq_1

* fast = run and counting
xfast      fast      run       counting     vdd_sw vss sg13g2_and2_1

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
