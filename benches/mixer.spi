* Whole-mixer conversion run
* The including deck sets frf and flo. The record is the last 50 ns of 75 ns,
* one IF period and whole periods of every tone.

.param prf = -25
.param plo = 0
.param tones = 1
.param frf2 = frf
.include "$ROOT/benches/mixer_setup.spi"

* Loosen the tolerance
* At reltol 1e-3 the three conversion benches gave the figures of the 1e-4 runs
* within 0.003 dB of gain and 1 mV of overlap at tt, slow_cold and fast_hot, in
* a quarter to a half of the run time.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfsource) v(rf) i(Vrfmeter) v(vdd) i(Vdd) v(turnon) v(xdut.lop) v(xdut.xquad.g1) v(xdut.xquad.g3)
save v(xdut.rfp) v(xdut.rfn) v(xdut.vcm) i(l.xdut.xbalun.lsecp) i(l.xdut.xbalun.lsecn)

* Run 75 ns
tran 10p 75n 0 4p
.include "$ROOT/benches/span.spi"

* Write the record
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
let rf = v(rf)
let irf = i(Vrfmeter)
let pdd = -v(vdd)*i(Vdd)
let sp = v(xdut.rfp)
let sn = v(xdut.rfn)
let ct = v(xdut.vcm)
let isp = -i(l.xdut.xbalun.lsecp)
let isn = i(l.xdut.xbalun.lsecn)
let lop = v(xdut.lop)
let gp = v(xdut.xquad.g1)
let gn = v(xdut.xquad.g3)
let von = v(turnon)
wrdata mixer.txt ifd vs rf irf pdd sp sn ct isp isn lop gp gn von
.endc
