model circuit: whole circuit at the bench's clock, four output currents
* ------------------------------------------------------------------------------
* circuit.sp   whole-circuit transient that the model is held against
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@
.include @root@/spice/pudscbias.spice

.param duty = @duty@

* record as the output bench, 30 us or 30 clock periods after release, the
* last 5 averaged
.param tstop = {0.5u + max(30u, 30 / fclk)}
.param tstart = {tstop - 5 / fclk}
.csparam tstop = {tstop}
.csparam tstart = {tstart}

* supplies
Vdd     vdd_s  0      {vdd}
Vpd     pd_s   0      PWL(0 {vdd} 0.5u {vdd} 0.501u 0)

.include @root@/benches/harness.inc

.control
set num_threads=1
save i(vl1) i(vl2) i(vl3) i(vl4)
tran 1n $&tstop 0 5n
meas tran cur1 avg i(vl1) from=$&tstart to=$&tstop
meas tran cur2 avg i(vl2) from=$&tstart to=$&tstop
meas tran cur3 avg i(vl3) from=$&tstart to=$&tstop
meas tran cur4 avg i(vl4) from=$&tstart to=$&tstop
echo "circuit_out1_a = $&cur1"
echo "circuit_out2_a = $&cur2"
echo "circuit_out3_a = $&cur3"
echo "circuit_out4_a = $&cur4"
.endc
.end
