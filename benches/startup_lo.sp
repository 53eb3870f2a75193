LO amplifier and limiter through supply ramps
* The supply ramps from 0 V in 20 us, the fastest ramp of the datasheet's
* supply ramp row, with the LO at 0 dBm and 1.98 GHz from a 50 ohm source
* from t = 0, and the run starts from all nodes at zero. Every npn13G2 and
* sg13_hv device of the LO amplifier and the limiter is held to its voltage
* limits through the ramp and 2 us after it, at a step of 1 ns or less,
* because a stress spike lasts 25 to 50 ns.

.include "$ROOT/benches/startup_lo_path.spi"
* Relax reltol to 1e-3: against 1e-4 the largest VCE of a 1 us ramp at
* fast_hot moved by 0.5 mV, and the run cost 2.6 times less
.options reltol=1e-3
.param ramp = 20u
.param vlo = 'sqrt(8*50*1e-3)'

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlo losource 0 sin(0 {vlo} 1.98e9)
Rlo losource lo 50

Xpath lo vdd 0 startup_lo_path

.control
set wr_singlescale
set wr_vecnames

* Run the ramp, 2 us after it
save vdd
.include "$ROOT/benches/startup_lo_stress.save.spi"
tran 1n 22u 0 1n uic
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/startup_lo_stress.spi"
echo "startup_lo, 20 us ramp: largest npn13G2 VCE $stress_vce V, largest sg13_hv gate voltage $stress_vgs V"

* Print the extremes
.include "$ROOT/benches/stress_print.spi"
.include "$ROOT/benches/cost.spi"
.endc
.end
