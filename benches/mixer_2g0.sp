ilomix conversion gain, RF 2.00e9 Hz
.param frf = 2.00e9
.param flo = 1.98e9
.include "$ROOT/benches/mixer.spi"

* Run again at the largest RF input, one -9 dBm tone with the peak of two
* tones of -15 dBm, for the compression
.control
alterparam prf = -9
.include "$ROOT/benches/reset.spi"
save v(ifp) v(ifn) v(rfsource)
tran 10p 75n 0 4p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata mixer_large.txt ifd vs
.include "$ROOT/benches/cost.spi"
.endc
.end
