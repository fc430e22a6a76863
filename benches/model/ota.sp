model ota: OTA alone, transfer around the loop's operating point
* ------------------------------------------------------------------------------
* ota.sp   OTA input offset, gain and input current
* ------------------------------------------------------------------------------

.include @header@
.include @netlist@

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1                                        ; supply route
Venb    enb_s  0      0
Renb    enb_s  en_b   1k                                       ; enable block output

* tail bias from the diode voltage through the tail filter
Vbias   d      0      @d_v@
Xrt     d      tail   0      rppd w=0.5u l=26u b=0             ; as Xrt of the core
Xct     tail   vdd    cap_cmim w=20u l=20u                     ; as Xct of the core

* inputs, the non-inverting one at vss as in the core
Vinp    inp    0      0
Vin     in_s   0      0
Rin     in_s   inn    100                                      ; source impedance of x

* load: the follower's gate, drain at d and source at x
Xfollow d      out    x      0 sg13_hv_nmos w=10u l=1u ng=2    ; as Xfollow of the core
Vx      x      0      0

Xdut    vdd 0 inp inn out tail en_b ota

.control
set num_threads=1
dc vin -20m 20m 0.02m
let input_a = -i(vin)
wrdata ota_sweep.txt v(inn) v(out) input_a
.endc
.end
