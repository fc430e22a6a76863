pudscbias mirror branch mismatch
* ----------------------------------------------------------------------------
* mismatch.sp   branch-to-branch mismatch of the distribution mirror
* ----------------------------------------------------------------------------

.include ../spice/mirror.spice

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
Vsupply  supply 0 {vdd}
Rsupply  supply vdd 1
Ven      en_source 0 {vdd}
Ren      en_source en 1k
Ven_b    en_b_source 0 0
Ren_b    en_b_source en_b 1k
Vsel     sel_source 0 0
Rsel1    sel_source sel1 1k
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
* Mirror and loads
* ----------------------------------------------------------------------------
Xdut vdd 0 vbp vbp en en_b sel1 sel2 sel3 sel4 out1 out2 out3 out4 atest mirror

Rwire1  out1 load1 50
Rwire2  out2 load2 50
Rwire3  out3 load3 50
Rwire4  out4 load4 50
Rwire5  atest load5 50
Vload1  load1 0 {vload}
Vload2  load2 0 {vload}
Vload3  load3 0 {vload}
Vload4  load4 0 {vload}
Vload5  load5 0 {vload}

.control
op
let iout1 = i(vload1)
let iout2 = i(vload2)
let iout3 = i(vload3)
let iout4 = i(vload4)
let mean = (iout1 + iout2 + iout3 + iout4) / 4
let branch_delta = 100 * (iout1 - iout2) / mean
let iout1_ua = 1e6 * iout1
let iout2_ua = 1e6 * iout2
let iout3_ua = 1e6 * iout3
let iout4_ua = 1e6 * iout4
echo "branch_delta_pct = $&branch_delta"
echo "iout1_ua = $&iout1_ua"
echo "iout2_ua = $&iout2_ua"
echo "iout3_ua = $&iout3_ua"
echo "iout4_ua = $&iout4_ua"
.endc

.end
