Bias start-up from a fast and a slow supply ramp
* The supply ramps from 0 V in 1 us and then in 100 us, and each run starts
* from all nodes at zero, so the reference must leave its zero-current state
* by itself. The bias currents are recorded as the voltages that set them: the
* PTAT resistor, the tail and sink mirrors, the bleeder gate drive, VCM and
* the chain span.

.param ramp = 1u

Vdd vdd 0 pwl(0 0 {ramp} {vdd})

Xbias vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink vbleed vssl vcasc vfcasc bias
Xtia sump sumn ifp ifn ifp ifn vdd 0 vtail vcasc vbleed vfcasc vsink tia
Xquad vcm vcm sump sumn 0 0 vg0 vg0 0 quad
Rload ifp ifn 400
Rchain vdd vssl 87

.control
set wr_singlescale
set wr_vecnames

* Run the fast ramp, 14 us after it
tran 5n 15u 0 5n uic
.include "$ROOT/benches/span.spi"
let ib_ref = v(xbias.ea)
let ib_tail = v(vtail)
let ib_sink = v(vsink)
let ib_bleed = v(vdd) - v(vbleed)
let ib_vcm = v(vcm)
let ib_rail = v(vdd) - v(vssl)
let ib_casc = v(vcasc)
let ib_fcasc = v(vfcasc)
wrdata startup_fast.txt vdd ib_ref ib_tail ib_sink ib_bleed ib_vcm ib_rail ib_casc ib_fcasc

* Run the slow ramp, 30 us after it
alterparam ramp = 100u
.include "$ROOT/benches/reset.spi"
tran 50n 130u 0 50n uic
.include "$ROOT/benches/span.spi"
let ib_ref = v(xbias.ea)
let ib_tail = v(vtail)
let ib_sink = v(vsink)
let ib_bleed = v(vdd) - v(vbleed)
let ib_vcm = v(vcm)
let ib_rail = v(vdd) - v(vssl)
let ib_casc = v(vcasc)
let ib_fcasc = v(vfcasc)
wrdata startup_slow.txt vdd ib_ref ib_tail ib_sink ib_bleed ib_vcm ib_rail ib_casc ib_fcasc
.include "$ROOT/benches/cost.spi"
.endc
.end
