ilomix LO drive range and device stress
* Three whole-mixer runs at LO -3, 0 and +6 dBm with the RF at its largest
* input. The RF tone of -9 dBm has the peak of two tones of -15 dBm each. Every run starts
* from the operating point without LO, where each chain phase idles at
* mid-span and every quad gate at VG0, so the first LO edges are in the stress
* maxima.

.param frf = 2.00e9
.param flo = 1.98e9
.param prf = -9
.param plo = 0
.param tones = 1
.param frf2 = frf
.include "$ROOT/benches/mixer_setup.spi"

* Keep reltol 1e-4
* At 1e-3 the peak current per NX read 1.7 % low at tt, where the conversion
* benches lost nothing.

.control
set wr_singlescale
set wr_vecnames

* Clear the limiter swing and the amplifier's headroom
set stress_limb = -1
set loamp_vce = 99
set loamp_vbc = -99

* Take TIA headroom over the record window
set stress_from = 25n
set stress_to = 75n

* Run each LO power at the largest RF input
foreach power -3 0 6
  alterparam plo = $power
.include "$ROOT/benches/reset.spi"

  * Save again, because reset clears the save list
  save v(ifp) v(ifn) v(rfsource) v(xdut.xlimiter.inp)
.include "$ROOT/benches/stress.save.spi"
  tran 10p 75n 0 4p
.include "$ROOT/benches/span.spi"
  let ifd = v(ifp) - v(ifn)
  let vs = v(rfsource)
  if $power < 0
    wrdata lo_m3dbm.txt ifd vs
  end
  if $power = 0
    wrdata lo_0dbm.txt ifd vs
  end
  if $power > 0
    wrdata lo_p6dbm.txt ifd vs
  end
.include "$ROOT/benches/stress.spi"
  let limb = vecmax(v(xdut.xlimiter.inp)) - vecmin(v(xdut.xlimiter.inp))
  if limb > $stress_limb
    set stress_limb = $&limb
  end

  * Take the LO amplifier's two gain devices over the whole run
  let vce_input = vecmin(v(xdut.xloamp.collector) - v(xdut.xloamp.emitter))
  let vce_held = vecmin(v(xdut.xloamp.spill) - v(xdut.xloamp.heldemitter))
  let vbc_input = vecmax(v(xdut.xloamp.base) - v(xdut.xloamp.collector))
  let vbc_held = vecmax(v(xdut.xloamp.held) - v(xdut.xloamp.spill))
  let vce_gain = (vce_input + vce_held - abs(vce_input - vce_held))/2
  let vbc_gain = (vbc_input + vbc_held + abs(vbc_input - vbc_held))/2
  if vce_gain < $loamp_vce
    set loamp_vce = $&vce_gain
  end
  if vbc_gain > $loamp_vbc
    set loamp_vbc = $&vbc_gain
  end
end

* Print the extremes
.include "$ROOT/benches/stress_print.spi"
echo "tia_vce_min_v = $stress_headroom"
let limiter_swing = $stress_limb/2
echo "limiter_swing_v = $&limiter_swing"
echo "loamp_vce_min_v = $loamp_vce"
echo "loamp_vbc_max_v = $loamp_vbc"
.include "$ROOT/benches/cost.spi"
.endc
.end
