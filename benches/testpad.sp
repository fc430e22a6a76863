pudscbias mirror test pad match
* ----------------------------------------------------------------------------
* testpad.sp   branch current against the current at the pad
* ----------------------------------------------------------------------------

.include ../spice/mirror.spice

.param vpad=0.9

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
Vsupply  supply 0 {vdd}
Rsupply  supply vdd 1
Vio      iovdd 0 {iovdd}
Ven      en_source 0 {vdd}
Ren      en_source en 1k
Ven_b    en_b_source 0 0
Ren_b    en_b_source en_b 1k
Vsel1    sel1_source 0 0
Rsel1    sel1_source sel1 1k
Vsel     sel_source 0 0
Rsel2    sel_source sel2 1k
Rsel3    sel_source sel3 1k
Rsel4    sel_source sel4 1k

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The mirror's own diode takes the current, with d and vbp joined as the
* filter joins them at DC.
Iref         vbp 0 1u

* ----------------------------------------------------------------------------
* Mirror, loads and pad
* ----------------------------------------------------------------------------
Xdut vdd 0 vbp vbp en en_b sel1 sel2 sel3 sel4 out1 out2 out3 out4 atest mirror

Rwire1  out1 load1 50
Rwire2  out2 load2 50
Rwire3  out3 load3 50
Rwire4  out4 load4 50
Vload1  load1 0 {vload}
Vload2  load2 0 {vload}
Vload3  load3 0 {vload}
Vload4  load4 0 {vload}

* The pad netlist names its substrate sub! in every subcircuit, and ngspice
* does not treat it as global. Tie it to ground here, or the clamp resistors
* float and the operating point fails.
.global sub!
Rsubstrate sub! 0 1

Xpad   0 vdd 0 iovdd pad atest sg13g2_IOPadAnalog
Rprobe pad pad_source 10
Vpad   pad_source 0 {vpad}

.control
op
let i_branch = i(vload1)
set branch = "$&i_branch"
let supply = v(vdd)
set high = "$&supply"

alter vsel1 dc = $high
op
let i_pad = i(vpad)
let match = 100 * abs(i_pad - $branch) / $branch
let i_branch_ua = 1e6 * $branch
let i_pad_ua = 1e6 * i_pad
echo "match_pct = $&match"
echo "i_branch_ua = $&i_branch_ua"
echo "i_pad_ua = $&i_pad_ua"

* pad voltage sweep up to the supply, where the branch current is gone
dc vpad 0.3 $high 0.005
let sweep_match = 100 * abs(i(vpad) - $branch) / $branch
meas dc vpad_max_v when sweep_match=1 rise=last
.endc

.end
