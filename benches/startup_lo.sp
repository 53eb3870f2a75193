LO amplifier and limiter through supply ramps
* The supply ramps from 0 V in 1 and 2 us with the LO at 0 dBm and
* 1.98 GHz from a 50 ohm source from t = 0, and each run starts from all nodes
* at zero. Every npn13G2 and sg13_hv device of the LO amplifier and the limiter
* is held to its voltage limits through each ramp and 2 us after it. Every run
* steps at 1 ns or less, because a stress spike lasts 25 to 50 ns.

.include "$ROOT/benches/startup_lo_path.spi"
.param ramp = 1u
.param vlo = 'sqrt(8*50*1e-3)'

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlo losource 0 sin(0 {vlo} 1.98e9)
Rlo losource lo 50

Xpath lo vdd 0 startup_lo_path

.control
set wr_singlescale
set wr_vecnames

* Run each ramp, 2 us after it
save vdd
.include "$ROOT/benches/startup_lo_stress.save.spi"
tran 1n 3u 0 1n uic
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/startup_lo_stress.spi"
echo "startup_lo, 1 us ramp: largest npn13G2 VCE $stress_vce V, largest sg13_hv gate voltage $stress_vgs V"

alterparam ramp = 2u
.include "$ROOT/benches/reset.spi"
save vdd
.include "$ROOT/benches/startup_lo_stress.save.spi"
tran 1n 4u 0 1n uic
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/startup_lo_stress.spi"
echo "startup_lo, 2 us ramp: largest npn13G2 VCE $stress_vce V, largest sg13_hv gate voltage $stress_vgs V"

* Print the extremes of every ramp
.include "$ROOT/benches/stress_print.spi"
.include "$ROOT/benches/cost.spi"
.endc
.end
