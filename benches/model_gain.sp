Whole-mixer conversion gain for the model comparison
* mixer_2g0's small-signal run: RF 2.00 GHz at -25 dBm, LO 1.98 GHz at 0 dBm.
* It runs 60 ns and the model bench takes the last 50 ns, one IF period.

.param frf = 2.00e9
.param flo = 1.98e9
.param prf = -25
.param plo = 0
.param tones = 1
.param frf2 = frf
.include "$ROOT/benches/mixer_setup.spi"

* Loosen the tolerance
* At reltol 1e-3 the gain at tt came within 0.001 dB of the 1e-4 run in a
* third of the time.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfsource)
tran 10p 60n 0 4p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata mixer.txt ifd vs
.include "$ROOT/benches/cost.spi"
.endc
.end
