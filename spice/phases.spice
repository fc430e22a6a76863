* ----------------------------------------------------------------------------
* phases.spice   non-overlap phases, settle counter and test decode
* ----------------------------------------------------------------------------
* The non-overlap generator is hand-written from sg13g2_stdcell cells, each
* the kit's drive-1 variant, because it drives only a few gates and short
* local wires. The settle counter and the test decode are rtl/phases.sv with
* FAST_CYCLES = 15, as routed by the stock flow (phases_logic.spice).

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
* Settle counter and test decode
* ----------------------------------------------------------------------------
* rtl/phases.sv as routed by flow/run.py. After a change to the RTL, the flow
* must be run again and its netlist copied to phases_logic.spice.

xlogic     vdd_sw    vss       clk_g  en  ready  test_en  test_sel0  test_sel1
+          fast      sel1      sel2   sel3  sel4  phases_logic

.ends phases
