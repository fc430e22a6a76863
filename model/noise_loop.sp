noise_loop: closed reference loop, transfers and noise to one output
* ------------------------------------------------------------------------------
* noise_loop.sp   closed reference loop for the noise estimate
* ------------------------------------------------------------------------------
* Template of model/noise.py, which fills in the paths, clocks and capacitor.
* The startup and mirror come from spice/ unless the netlist holds them.

.include @HEADER@

* .noise is wrong under KLU, which the header may select
.option sparse
.include @NETLIST@
@BLOCKS@

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1
Ven     en_s   0      {vdd}
Ren     en_s   en     1k
Venb    enb_s  0      0
Renb    enb_s  en_b   1k
Vfast   fast_s 0      0
Rfast   fast_s fast   1k
Vph     ph_s   0      0
Rph     ph_s   ph     1k
Vsel    sel_s  0      0
Rsel    sel_s  sel    1k
Vref    vref_s 0      {vref}
Rref    vref_s vref   100

* core with the switches open, startup and mirror
Xanalog vdd 0 vref ph ph ph ph en en_b fast x fb gn d vbp sel sel sel sel o1 o2 o3 o4 atest analog

* loads held at vload through their wires
Rw1     o1     l1     100
Rw2     o2     l2     100
Rw3     o3     l3     100
Rw4     o4     l4     100
Rwat    atest  lat    100
Vl1     l1     0      {vload}
Vl2     l2     0      {vload}
Vl3     l3     0      {vload}
Vl4     l4     0      {vload}
Vlat    lat    0      {vload}

* current of output 1 as a voltage for .noise, 1 V per A
Hsense  iout   0      Vl1    1

* mean current of the switched capacitor
* The resistor is noiseless because the model adds the sampled kT/C noise of
* the capacitor itself. Its value is set per clock from the drawn capacitor.
Rload   x      xneg   500k   noisy=0
Vneg    xneg   0      {-vref}

* test inputs at x and at the inverting input of the OTA
Vinject fb     x      DC 0 AC 0
Iinject 0      x      DC 0 AC 1

.control
* Newton, gmin and source stepping all fail on this loop at slow_cold, and the
* default transient operating point stops before the loop settles, with x
* 18 mV off ground. 60 us of transient settles x to within 10 uV, so stepping
* is skipped and that time is used at every corner.
optran 0 0 0 1u 60u 0

foreach clock @CLOCKS@
  let rmean = 1 / ($clock * @CAPACITANCE@)
  alter rload = $&rmean
  echo "clock_hz = $clock"

  op
  let current = i(vl1)
  let mean = i(vneg)
  let xdc = v(x)
  echo "output_current_a = $&current"
  echo "resistor_current_a = $&mean"
  echo "x_v = $&xdc"

  * current at x to the output
  ac dec @POINTS@ @START@ @STOP@
  let transfer = abs(v(iout))
  set file = "transfer_current_{$clock}.txt"
  wrdata $file transfer

  * loop noise referred to the OTA input, seen at x where the mirror path is silent
  noise v(x) vinject dec @POINTS@ @START@ @STOP@
  setplot previous
  set file = "input_noise_{$clock}.txt"
  wrdata $file inoise_spectrum

  * every source at the output, and the same referred to the OTA input
  noise v(iout) vinject dec @POINTS@ @START@ @STOP@
  setplot previous
  set file = "output_noise_{$clock}.txt"
  wrdata $file onoise_spectrum
  set file = "output_referred_{$clock}.txt"
  wrdata $file inoise_spectrum
end

* one column a device, coarse, for the sign check of every device's noise
noise v(iout) vinject dec 1 @START@ @STOP@ 1
setplot previous
wrdata devices.txt all
.endc
.end
