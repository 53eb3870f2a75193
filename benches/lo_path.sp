LO path from the LO pin to the quad gates
* Three runs at 0.68, 1.98 and 2.68 GHz, LO at -3 dBm.

.include "$ROOT/benches/lo_path.spi"

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames

* Run each LO frequency
alterparam flo = 0.68e9
set record = lo_0g68.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 1.98e9
set record = lo_1g98.txt
.include "$ROOT/benches/lo_path_run.spi"
alterparam flo = 2.68e9
set record = lo_2g68.txt
.include "$ROOT/benches/lo_path_run.spi"
.endc
.end
