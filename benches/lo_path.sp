LO path from the LO pin to the quad gates
* Runs at 0.68 and 2.68 GHz with the LO at -3, 0 and +6 dBm, and at 1.98 GHz
* with the LO at -3 dBm for the chain current.

.include "$ROOT/benches/lo_path.spi"

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames

* Run each LO frequency at the weakest LO
alterparam plo = -3
alterparam flo = 0.68e9
set record = lo_0g68.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 1.98e9
set record = lo_1g98.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 2.68e9
set record = lo_2g68.txt
.include "$ROOT/benches/lo_path_run.spi"

* Run both band edges at 0 and +6 dBm
alterparam plo = 0
set record = lo_2g68p0.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 0.68e9
set record = lo_0g68p0.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam plo = 6
set record = lo_0g68p6.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 2.68e9
set record = lo_2g68p6.txt
.include "$ROOT/benches/lo_path_run.spi"
.include "$ROOT/benches/cost.spi"
.endc
.end
