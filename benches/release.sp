release: follower current at which the start-up lets go
* ------------------------------------------------------------------------------
* release.sp   start-up against a swept operating current
* ------------------------------------------------------------------------------
* One current is swept through copies of the follower and of the cascoded
* diode, as in steady operation, and each copy's node is buffered onto the
* start-up through 1 kOhm. The buffers keep the pull on d and the injector
* on gn from moving the operating point that is being swept.

.include ../spice/pudscbias.spice

* supplies and control
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1
Ven     en_s   0      {vdd}
Ren     en_s   en     1k
Venb    enb_s  0      0
Renb    enb_s  en_b   1k

* operating current through the follower and the diode
Isweep  vdd    gref   1u
Xfcopy  gref   gref   0      0   sg13_hv_nmos w=10u l=1u ng=2
Idiode  dref   0      1u
Xdcopy  pref   dref   vdd    vdd sg13_lv_pmos w=8u l=5u ng=2
Xdcas   dref   vcas   pref   vdd sg13_hv_pmos w=16u l=1u ng=4
Vcas    vcas   0      0.3

* buffers onto the start-up
Egn     gn_s   0      gref   0   1
Rgn     gn_s   gn     1k
Ed      d_s    0      dref   0   1
Rd      d_s    d      1k
Rvbp    d      vbp    214k                                     ; as Xr1 of the core
Cvbp    vbp    0      2p                                       ; as Xc2 of the mirror

Xstart  vdd 0 d gn vbp en en_b startup

.control
* Both sources carry the same current, so alter them together.
let lowest = 5e-9
let highest = 2e-6
let steps = 120
let ratio = (highest / lowest) ^ (1 / steps)
let current = vector(steps + 1)
let kick = vector(steps + 1)
let inject = vector(steps + 1)
let index = 0
while index le steps
  let level = lowest * ratio ^ index
  alter isweep dc = $&level
  alter idiode dc = $&level
  op
  let current[index] = level
  let kick[index] = v(xstart.kick)
  let inject[index] = v(xstart.inj_b)
  let index = index + 1
end

* Lowest current at which kick has fallen below half supply and inj_b has
* risen above it, both held for every higher current. A start-up that is not
* on at the lowest current, or never lets go, reads 1 A and fails.
let half = 0.5 * v(vdd)
let release = 1
let injector = 1
let index = steps
if kick[0] lt half
  let index = -1
end
while index ge 0
  if kick[index] lt half
    let release = current[index]
  else
    break
  end
  let index = index - 1
end
let index = steps
if inject[0] gt half
  let index = -1
end
while index ge 0
  if inject[index] gt half
    let injector = current[index]
  else
    break
  end
  let index = index - 1
end
let release_ua = release * 1e6
let inject_ua = injector * 1e6
let kick_high = kick[0]
echo "release_ua = $&release_ua"
echo "inject_ua = $&inject_ua"
echo "kick_low_current_v = $&kick_high"
.endc
.end
