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

* Clear running extremes
set stress_vce = -1
set stress_vbe_reverse = -1
set stress_icnx = -1
set stress_vgs = -1
set stress_headroom = 99
set stress_limb = -1

* Take TIA headroom over the record window
set stress_from = 25n
set stress_to = 75n

* Run each LO power at the largest RF input
foreach power -3 0 6
  alterparam plo = $power
  reset

  * Save again, because reset clears the save list
  save v(ifp) v(ifn) v(rfsource) v(xdut.xlimiter.inp)
.include "$ROOT/benches/stress.save.spi"
  tran 10p 75n 0 4p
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
end

* Print the extremes
echo "vce_max_v = $stress_vce"
echo "vbe_reverse_max_v = $stress_vbe_reverse"
echo "icnx_max_ma = $stress_icnx"
echo "vgs_max_v = $stress_vgs"
echo "tia_vce_min_v = $stress_headroom"
let limiter_swing = $stress_limb/2
echo "limiter_swing_v = $&limiter_swing"
.endc
.end
