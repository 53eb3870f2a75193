Bias start-up from a fast and a slow supply ramp
* The supply ramps from 0 V in 20 us, the fastest ramp of the datasheet's
* supply ramp row, and in 100 us, and each run starts from all nodes at
* zero, so the reference must leave its zero-current state by itself. The
* bias currents are recorded as the voltages that set them: the PTAT
* resistor, the tail and sink mirrors, the bleeder gate drive, VCM and the
* chain span. Every device of the bias block, the TIA and the quad is
* held to its voltage limits through every ramp, the settling after it
* included, and so is the chain's span VDD - VSSL, which its rail-to-rail
* stages put across their gates. Every run steps at 1 ns or less, because a
* stress spike lasts 25 to 50 ns.

.include "$ROOT/benches/startup_path.spi"
.param ramp = 20u

Vdd vdd 0 pwl(0 0 {ramp} {vdd})

Xpath vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink ifp ifn startup_path
Rload ifp ifn 400
Rchain vdd vssl 87

.control
set wr_singlescale
set wr_vecnames

* Run the fast ramp, 10 us after it
save vdd xpath.xbias.ea vtail vsink vbleed vcm vssl vcasc vfcasc
.include "$ROOT/benches/startup_stress.save.spi"
tran 1n 30u 0 1n uic
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/startup_stress.spi"
let ib_ref = v(xpath.xbias.ea)
let ib_tail = v(vtail)
let ib_sink = v(vsink)
let ib_bleed = v(vdd) - v(vbleed)
let ib_vcm = v(vcm)
let ib_rail = v(vdd) - v(vssl)
let ib_casc = v(vcasc)
let ib_fcasc = v(vfcasc)
wrdata startup_fast.txt vdd ib_ref ib_tail ib_sink ib_bleed ib_vcm ib_rail ib_casc ib_fcasc
.include "$ROOT/benches/span_max.spi"
echo "startup, 20 us ramp: span $&span_now V, largest npn13G2 VCE $stress_vce V, largest sg13_hv gate voltage $stress_vgs V"

* Run the slow ramp, 30 us after it
alterparam ramp = 100u
.include "$ROOT/benches/reset.spi"
save vdd xpath.xbias.ea vtail vsink vbleed vcm vssl vcasc vfcasc
.include "$ROOT/benches/startup_stress.save.spi"
tran 1n 130u 0 1n uic
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/startup_stress.spi"
let ib_ref = v(xpath.xbias.ea)
let ib_tail = v(vtail)
let ib_sink = v(vsink)
let ib_bleed = v(vdd) - v(vbleed)
let ib_vcm = v(vcm)
let ib_rail = v(vdd) - v(vssl)
let ib_casc = v(vcasc)
let ib_fcasc = v(vfcasc)
.include "$ROOT/benches/span_max.spi"
wrdata startup_slow.txt vdd ib_ref ib_tail ib_sink ib_bleed ib_vcm ib_rail ib_casc ib_fcasc

* Print the extremes of every ramp
.include "$ROOT/benches/stress_print.spi"
echo "span_max_v = $span_max"
.include "$ROOT/benches/cost.spi"
.endc
.end
