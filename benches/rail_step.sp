VSSL rail through a step of the chain's current
* The LO chain is replaced by its load between VDD and VSSL: 76 ohm carries
* the chain's 40 mA at the span, and a conductance of 1/101 ohm takes 30 mA of
* it away from 20 ns to 80 ns, switching in 1 ns, as the chain's current does
* when the LO stops and starts. The run starts from the operating point,
* where the load is a plain resistor: a current source in the load left the
* operating point without a solution at tt. The TIA is left out, because the
* rail does not feed it, and with it attached the operating point failed at
* ss, 3.0 V, 90 C.

.include "$ROOT/benches/bias_block_nodeset.spi"

* Shunt every node with 1 Tohm, for the operating point at ff, 3.05 V, 90 C
.options rshunt=1e12

Vdd vdd 0 {vdd}

Xbias vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink vbleed vssl vcasc vfcasc bias

* Chain load: 40 mA at the span while the LO runs, 10 mA while it is away
Rchain vdd vssl 76
Vpaused paused 0 pwl(0 0 20n 0 21n 1 80n 1 81n 0)
Bchain vssl vdd I = v(paused)*(v(vdd) - v(vssl))/101

.control
set wr_singlescale
set wr_vecnames

save v(vdd) v(vssl) @n.xbias.xmqc.nsg13_hv_nmos[ids]
tran 20p 150n 0 20p
.include "$ROOT/benches/span.spi"

* Take the static span before the step and its extremes through both steps
let span = v(vdd) - v(vssl)
meas tran rail_span avg span from=10n to=19n
meas tran rail_span_max max span from=19n to=150n
meas tran rail_span_min min span from=19n to=150n

* Take the catch source's current, standing and at its peak
let catch = 1000*@n.xbias.xmqc.nsg13_hv_nmos[ids]
meas tran catch_standing avg catch from=10n to=19n
meas tran catch_peak max catch from=19n to=150n
echo "rail_span_v = $&rail_span"
echo "rail_span_max_v = $&rail_span_max"
echo "rail_span_min_v = $&rail_span_min"
echo "follower_standing_ma = $&catch_standing"
echo "follower_peak_ma = $&catch_peak"
wrdata rail_step.txt span
.include "$ROOT/benches/cost.spi"
.endc
.end
