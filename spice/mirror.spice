* ----------------------------------------------------------------------------
* mirror.spice   wide-swing cascoded distribution mirror
* ----------------------------------------------------------------------------

.subckt mirror vdd vss d vbp en en_b sel1 sel2 sel3 sel4 iout1 iout2 iout3 iout4 atest

* The output and test cascodes are thick-oxide devices and are switched off in
* power-down (gates at vdd). A thin-oxide source device at VSG = 0 leaks about
* 0.3 nA at fast_hot, and only an off thick-oxide device in series stops it.
* vcas itself still goes to vss, so the cascode of the diode stays on.
* en is not needed here because every power-down device runs from en_b.

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* The follower's current returns through this diode at the far end of d. It
* lies in one array with the four source devices, so all five share their
* neighbours and their centroid.
Xdiode p    d    vdd  vdd sg13_lv_pmos w=8u l=5u ng=2    ; same device as the sources
Xdcas  d    vcas p    vdd sg13_hv_pmos w=16u l=1u ng=4   ; same device as the output cascodes

* last filter capacitor, at the mirror end of vbp
* It makes vbp a low-impedance node where the source gates sit, so charge
* coupled onto the bias line meets 3 pF instead of 1 pF of gates.
Xc2    vbp  vdd  cap_cmim w=36.5u l=36.5u               ; 2 pF plus 1 pF of source gates

* ----------------------------------------------------------------------------
* Source devices
* ----------------------------------------------------------------------------
Xsrc1  src1 vbp vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; 40 um2 at gm/ID 13.5, 0.7% sigma of (I1-I2)/I
Xsrc2  src2 vbp vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; same as Xdiode
Xsrc3  src3 vbp vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; as Xsrc1
Xsrc4  src4 vbp vdd vdd sg13_lv_pmos w=8u l=5u ng=2   ; as Xsrc1

* ----------------------------------------------------------------------------
* Output cascodes
* ----------------------------------------------------------------------------
Xcas1  iout1 gate_out1 src1 vdd sg13_hv_pmos w=16u l=1u ng=4   ; weak inversion, 0.1 V saturation
Xcas2  iout2 gate_out2 src2 vdd sg13_hv_pmos w=16u l=1u ng=4   ; 4 um fingers as in the replica
Xcas3  iout3 gate_out3 src3 vdd sg13_hv_pmos w=16u l=1u ng=4   ; as Xcas1
Xcas4  iout4 gate_out4 src4 vdd sg13_hv_pmos w=16u l=1u ng=4   ; as Xcas1

* ----------------------------------------------------------------------------
* Test cascodes
* ----------------------------------------------------------------------------
Xtest1 atest gate_test1 src1 vdd sg13_hv_pmos w=32u l=1u ng=8   ; twice the output cascode, deeper weak inversion
Xtest2 atest gate_test2 src2 vdd sg13_hv_pmos w=32u l=1u ng=8   ; so the pad can reach 0.9 V at 1.14 V
Xtest3 atest gate_test3 src3 vdd sg13_hv_pmos w=32u l=1u ng=8   ; as Xtest1
Xtest4 atest gate_test4 src4 vdd sg13_hv_pmos w=32u l=1u ng=8   ; as Xtest1

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------
* enable_outK = NOR(selK, en_b) connects the output cascode gate to vcas_o.
* Otherwise that gate is held at vdd. selK alone moves the test cascode gate
* from vdd to vcas_t. Every device here is thick oxide with L = 2 um to keep
* leakage in power-down to a few pA each.

* branch 1
Xnor1_psel  nor_mid1 sel1 vdd vdd           sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor1_pen   enable_out1 en_b nor_mid1 vdd   sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor1_nsel  enable_out1 sel1 vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor1_nen   enable_out1 en_b vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xout1_pass  gate_out1 enable_out1 vcas_o vss sg13_hv_nmos w=0.3u l=2u   ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xout1_off   gate_out1 enable_out1 vdd vdd   sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage
Xtest1_pass gate_test1 sel1 vcas_t vss      sg13_hv_nmos w=0.3u l=2u    ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xtest1_off  gate_test1 sel1 vdd vdd         sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage

* branch 2
Xnor2_psel  nor_mid2 sel2 vdd vdd           sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor2_pen   enable_out2 en_b nor_mid2 vdd   sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor2_nsel  enable_out2 sel2 vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor2_nen   enable_out2 en_b vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xout2_pass  gate_out2 enable_out2 vcas_o vss sg13_hv_nmos w=0.3u l=2u   ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xout2_off   gate_out2 enable_out2 vdd vdd   sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage
Xtest2_pass gate_test2 sel2 vcas_t vss      sg13_hv_nmos w=0.3u l=2u    ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xtest2_off  gate_test2 sel2 vdd vdd         sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage

* branch 3
Xnor3_psel  nor_mid3 sel3 vdd vdd           sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor3_pen   enable_out3 en_b nor_mid3 vdd   sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor3_nsel  enable_out3 sel3 vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor3_nen   enable_out3 en_b vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xout3_pass  gate_out3 enable_out3 vcas_o vss sg13_hv_nmos w=0.3u l=2u   ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xout3_off   gate_out3 enable_out3 vdd vdd   sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage
Xtest3_pass gate_test3 sel3 vcas_t vss      sg13_hv_nmos w=0.3u l=2u    ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xtest3_off  gate_test3 sel3 vdd vdd         sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage

* branch 4
Xnor4_psel  nor_mid4 sel4 vdd vdd           sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor4_pen   enable_out4 en_b nor_mid4 vdd   sg13_hv_pmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor4_nsel  enable_out4 sel4 vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xnor4_nen   enable_out4 en_b vss vss        sg13_hv_nmos w=0.3u l=2u    ; NOR gate, minimum width: it drives two small gates; L = 2 um for pA leakage
Xout4_pass  gate_out4 enable_out4 vcas_o vss sg13_hv_nmos w=0.3u l=2u   ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xout4_off   gate_out4 enable_out4 vdd vdd   sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage
Xtest4_pass gate_test4 sel4 vcas_t vss      sg13_hv_nmos w=0.3u l=2u    ; passes the cascode bias, no DC current; L = 2 um for pA leakage
Xtest4_off  gate_test4 sel4 vdd vdd         sg13_hv_pmos w=0.3u l=2u    ; holds the cascode gate at vdd, no DC current; L = 2 um for pA leakage

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* The triode devices and the replicas share node stack, whose drop from vdd
* becomes the VSD of every source device (0.14 V slow_cold, 0.20 V fast_hot).
* Each replica runs at the current density of the cascode it copies, so the
* core's diode, the outputs and the test path see the same VSD.

* sink reference
Xsink_switch  sink_top en_b vdd vdd          sg13_hv_pmos w=1u l=0.45u   ; drop below 5 mV
Xsink_copy    sink vbp sink_top vdd          sg13_lv_pmos w=2u l=5u      ; quarter source device, 0.25 uA
Xsink_diode   sink sink vss vss              sg13_lv_nmos w=2u l=4u      ; weak inversion, 8 um2 against sink mismatch

* sinks
Xsink_vcas    vcas sink vss vss              sg13_lv_nmos w=2u l=4u      ; still saturated at vcas = 0.17 V (slow_cold)
Xsink_out     vcas_o sink vss vss            sg13_lv_nmos w=2u l=4u   ; as Xsink_vcas
Xsink_test    vcas_t sink vss vss            sg13_lv_nmos w=2u l=4u   ; as Xsink_vcas

* stack
Xstack_switch stack_top en_b vdd vdd         sg13_hv_pmos w=1u l=0.45u   ; 15 mV drop at slow_cold, part of the source VSD
Xtriode1      stack vcas stack_top vdd       sg13_hv_pmos w=3u l=8u      ; three units for three replicas
Xtriode2      stack vcas stack_top vdd       sg13_hv_pmos w=3u l=8u      ; sets VSD near 0.17 V at typical
Xtriode3      stack vcas stack_top vdd       sg13_hv_pmos w=3u l=8u   ; as Xtriode1

* replicas
Xreplica_vcas vcas vcas stack vdd            sg13_hv_pmos w=4u l=1u      ; output cascode at a quarter
Xreplica_out  vcas_o vcas_o stack vdd        sg13_hv_pmos w=4u l=1u      ; output cascode at a quarter
Xreplica_test vcas_t vcas_t stack vdd        sg13_hv_pmos w=8u l=1u ng=2 ; test cascode at a quarter

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
Xoff_vcas  vcas en_b vss vss   sg13_hv_nmos w=0.3u l=2u       ; thick oxide, L = 2 um as in the steering, a few pA off
Xoff_out   vcas_o en_b vss vss sg13_hv_nmos w=0.3u l=2u       ; as Xoff_vcas
Xoff_test  vcas_t en_b vss vss sg13_hv_nmos w=0.3u l=2u       ; as Xoff_vcas
Xoff_sink  sink en_b vss vss   sg13_hv_nmos w=0.3u l=2u       ; as Xoff_vcas

.ends mirror
