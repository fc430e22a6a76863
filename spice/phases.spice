* ----------------------------------------------------------------------------
* phases.spice   non-overlap phases, settle counter and test decode
* ----------------------------------------------------------------------------
* Hand-written from sg13g2_stdcell cells. The counter and the test decode
* implement rtl/phases.sv with FAST_CYCLES = 12. Every cell is the kit's
* drive-1 variant: each drives only a few gates and short local wires, and the
* two delay cells per group set the non-overlap (see below).

.subckt phases vdd_sw vss clk_g en ready test_en test_sel0 test_sel1
+ ph1 ph1d ph2 ph2d fast sel1 sel2 sel3 sel4

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
* Each group starts once its clock level is present and the other group's
* late phase has fallen. Two dlygate4sd3 cells make the late phase, and the
* early phase is the AND of start and late phase, so it falls one gate delay
* after the clock edge and two delay cells ahead of the late phase. Note that
* the late phase also rises one gate delay before the early one. A single
* delay cell per group leaves only about 0.3 ns of non-overlap at fast_hot.

xclk_inv   clk_b     clk_g                  vdd_sw vss sg13g2_inv_1
xen_inv    en_n      en                     vdd_sw vss sg13g2_inv_1

* clock-high phase
xstart1    start1    clk_b     ph2d         vdd_sw vss sg13g2_nor2_1
xdly1a     mid1      start1                 vdd_sw vss sg13g2_dlygate4sd3_1
xdly1b     ph1d      mid1                   vdd_sw vss sg13g2_dlygate4sd3_1
xearly1    ph1       start1    ph1d         vdd_sw vss sg13g2_and2_1

* clock-low phase, held off while en is low
xstart2    start2    clk_g     ph1d  en_n   vdd_sw vss sg13g2_nor3_1
xdly2a     mid2      start2                 vdd_sw vss sg13g2_dlygate4sd3_1
xdly2b     ph2d      mid2                   vdd_sw vss sg13g2_dlygate4sd3_1
xearly2    ph2       start2    ph2d         vdd_sw vss sg13g2_and2_1

* ----------------------------------------------------------------------------
* Settle counter
* ----------------------------------------------------------------------------
* Counts clk_g rising edges from 0 and stops at 12 (q3 and q2 set). Reset
* is held while en or ready is low, so the count never starts from the
* state the flip-flops powered up in.

xreset     reset_b   en        ready        vdd_sw vss sg13g2_and2_1

* Release is taken on a falling clk_g edge, because ready rises at any time
* and a release just ahead of a rising edge could let that edge count or not.
xrelease   run       clk_b     vdd_sw  reset_b  vdd_sw vss sg13g2_dfrbpq_1

xstop      stop      q3        q2           vdd_sw vss sg13g2_and2_1
xnext0     d0        q0        stop         vdd_sw vss sg13g2_nor2_1
xnext1     d1        q1        q0           vdd_sw vss sg13g2_xor2_1
xcarry1    carry1    q1        q0           vdd_sw vss sg13g2_and2_1
xnext2     d2        q2        carry1       vdd_sw vss sg13g2_xor2_1
xnext3     d3        q2        carry1   q3  vdd_sw vss sg13g2_a21o_1

xbit0      q0        clk_g     d0   run     vdd_sw vss sg13g2_dfrbpq_1
xbit1      q1        clk_g     d1   run     vdd_sw vss sg13g2_dfrbpq_1
xbit2      q2        clk_g     d2   run     vdd_sw vss sg13g2_dfrbpq_1
xbit3      q3        clk_g     d3   run     vdd_sw vss sg13g2_dfrbpq_1

* fast = run and not stop
xfast      fast      stop      run          vdd_sw vss sg13g2_nor2b_1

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
