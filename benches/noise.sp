ilomix SSB noise figure estimate at 2.0 GHz
* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The switches are held with the LOP pair on and the LON pair off. The balun
* is the same model with every inductance scaled by 100, so at the 20 MHz IF
* it has the impedances it has at 2.0 GHz, with Q = 20 kept. The folding
* factor pi^2/4 (3.92 dB) of ideal square-wave commutation is added to the
* held-state figure; the higher TIA noise gain during overlap is not seen.

.include "$ROOT/cells/balun_rf.spice"
.include "$ROOT/benches/bias_nodeset.spi"

Vdd vdd 0 {vdd}

* RF source at 290 K, the noise figure's reference temperature
Vrf rfsource 0 dc 0 ac 1
Rrf rfsource rf 50 temp=16.85

* RF path: 2 GHz balun equivalent, held quad, TIA and its bias
Xbalun rf rfp rfn vcm 0 balun_rf lpri=900n fq=20e6
Xquad rfp rfn sump sumn 0 0 gateon 0 0 quad
Xtia sump sumn ifp ifn ifp ifn vdd 0 vtail vcasc vbleed vfcasc vsink tia
Xbias vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink vbleed vssl vcasc vfcasc bias

* Hold the on gates at the steady on level, VG0 plus 0.58 of half the span
Egateon gateon onlevel vg0 0 1
Vonlevel onlevel 0 0.88

* Keep the chain rail loaded as in the mixer
Rchain vdd vssl 100

* Noiseless 400 ohm load
Rload ifp ifn 400 noisy=0

.control
noise v(ifp, ifn) Vrf lin 1 20e6 20e6
setplot noise1
let kt0 = 1.380649e-23*290
let nf_held = 10*log10(inoise_spectrum^2/(4*kt0*50))
let nf_ssb = nf_held + 10*log10(pi^2/4)
echo "nf_held_db = $&nf_held"
echo "nf_ssb_db = $&nf_ssb"
.include "$ROOT/benches/cost.spi"
.endc
.end
