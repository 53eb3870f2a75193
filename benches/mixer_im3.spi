* Whole-mixer two-tone run
* The including deck sets prf, the available power of each tone. Tones at
* 2.000 and 2.005 GHz with the LO at 1.98 GHz give IF tones at 20 and 25 MHz
* and IM3 products at 15 and 30 MHz. The run repeats with the first tone
* alone, whose record in the IM3 bins is the floor that a product must clear.
* 150 ns of settling leave the record one common period of 200 ns.

.param frf = 2.000e9
.param frf2 = 2.005e9
.param flo = 1.98e9
.param plo = 0
.param tones = 2
.include "$ROOT/benches/mixer_setup.spi"

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfsource)

* Run both tones
tran 10p 350n 0 4p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata twotone.txt ifd vs

* Run the first tone alone
alterparam tones = 1
.include "$ROOT/benches/reset.spi"
tran 10p 350n 0 4p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata onetone.txt ifd vs
.include "$ROOT/benches/cost.spi"
.endc
