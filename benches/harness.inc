* ------------------------------------------------------------------------------
* harness.inc   inputs, loads and test pad around the whole circuit
* ------------------------------------------------------------------------------
* The including deck drives vdd_s and pd_s and sets .param duty. The
* coupling row sets couple.

.param couple = 0

* inputs through their source impedance, with 200 fF of pin and pad
Rdd     vdd_s  vdd    1
Cdd     vdd    0      1n
Vref    vref_s 0      {vref}
Rref    vref_s vref   100
Cref    vref   0      10p
Vclk    clk_s  0      PULSE(0 {vdd} 0 1n 1n {duty/fclk - 1n} {1/fclk})
Rclk    clk_s  clk    1k
Cclk    clk    0      200f
Rpd     pd_s   pd     1k
Cpd     pd     0      200f
Vtest   test_en 0     0
Vsel0   test_sel0 0   0
Vsel1   test_sel1 0   0

* device under test
Xdut    vdd 0 vref clk pd test_en test_sel0 test_sel1 o1 o2 o3 o4 atest pudscbias couple={couple}

* loads held at vload through their wires
Rw1     o1     l1     100
Rw2     o2     l2     100
Rw3     o3     l3     100
Rw4     o4     l4     100
Cw1     o1     0      50f
Cw2     o2     0      50f
Cw3     o3     0      50f
Cw4     o4     0      50f
Vl1     l1     0      {vload}
Vl2     l2     0      {vload}
Vl3     l3     0      {vload}
Vl4     l4     0      {vload}

* test pad, held at vload by the tester through 1 kOhm and 5 pF of board
* The pad's clamps tie their gate resistors to the global substrate node,
* which has no other path to ground.
.global sub!
Rsub    sub!   0      1
Xpad    0 vdd 0 iovdd padpin atest sg13g2_IOPadAnalog
Viovdd  iovdd  0      {iovdd}
Rtester padpin ptest  1k
Cboard  padpin 0      5p
Vtester ptest  0      {vload}

* parameters read back by the control blocks
Vp_vref p_vref 0      {vref}
Vp_fclk p_fclk 0      {fclk}
