Whole-mixer two-tone for the transistor intercept
* Tones at 2.000 and 2.005 GHz, LO at 1.98 GHz and 0 dBm. The intercept bench
* runs it with both tones, with the first alone and with the second alone, and
* sets the level. Each run settles for 50 ns and records one common period of
* 200 ns.

.param frf = 2.000e9
.param frf2 = 2.005e9
.param flo = 1.98e9
.param prf = -9
.param plo = 0
.param tones = 2
.include "$ROOT/benches/mixer_setup.spi"

* Tighten the tolerance
* The products lie 80 dB and more below the tones at -21 dBm a tone.
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
$SILENCE
save v(ifp) v(ifn) v(rfsource)
tran 10p 250n 0 4p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata mixer.txt ifd vs
.include "$ROOT/benches/cost.spi"
.endc
.end
