Quad gate drive for the model
* The LO path at 1.98 GHz and 0 dBm, the whole mixer's conditions. The gates
* settle within 20 ns, and the record's last eight LO periods give the model
* its commutation.

.include "$ROOT/benches/lo_path.spi"

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames
alterparam plo = 0
alterparam flo = 1.98e9
.include "$ROOT/benches/reset.spi"
save v(xpath.xquad.g1) v(xpath.xquad.g3) v(turnon) v(vcm)
tran 5p 20n 0 5p
.include "$ROOT/benches/span.spi"
let gp = v(xpath.xquad.g1)
let gn = v(xpath.xquad.g3)
let von = v(turnon)
let vcm = v(vcm)
wrdata lo_gates.txt gp gn von vcm
.include "$ROOT/benches/cost.spi"
.endc
.end
