LO path at the top of the band
* One run at 2.68 GHz, LO at -3 dBm, for the mismatch and speed-corner rows.

.include "$ROOT/benches/lo_path.spi"

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames
alterparam flo = 2.68e9
set record = lo_2g68.txt
.include "$ROOT/benches/lo_path_run.spi"
.include "$ROOT/benches/cost.spi"
.endc
.end
