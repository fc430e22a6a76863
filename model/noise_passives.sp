noise_passives: filter resistor against 4kTR, drawn capacitor
* ------------------------------------------------------------------------------
* noise_passives.sp   rppd noise check and switched capacitor value
* ------------------------------------------------------------------------------
* Template of model/noise.py, which fills in the header path.

.include @HEADER@

* .noise is wrong under KLU, which the header may select
.option sparse

* one section of the RC filter, driven by a test current
Itest   0      a      DC 0 AC 1
Xr      a      0      0      rppd w=0.5u l=420u b=0     ; as Xr1 of the core, 214 kOhm

* replica of the drawn switched capacitor
Xcrep   crep   0      cap_cmim w=36.5u l=36.5u   ; as Xcsw of the core, 2.0 pF
Vcrep   crep   0      DC 0 AC 1

.control
ac lin 1 1e4 1e4
let resistance = abs(v(a))
let capacitance = abs(imag(i(vcrep)) / (2 * pi * 1e4))
echo "resistance_ohm = $&resistance"
echo "capacitance_f = $&capacitance"

noise v(a) itest lin 2 1e4 2e4
setplot previous
let density = onoise_spectrum[0]
echo "resistor_density_v_rthz = $&density"
.endc
.end
