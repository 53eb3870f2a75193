ilomix model run
* The Verilog-A mixer between the RF balun and the 400 ohm load, LO phase
* voltage one volt peak at 1.98 GHz. The model bench sets the levels, the
* tones and the model card. 50 ns of settling leave one common period of
* 200 ns for tones at 2.000 and 2.005 GHz.

.include "$ROOT/cells/balun_rf.spice"
.include "model_card.spice"

.param prf = -25
.param tones = 1
.param vcm = 1.3
.param frf = 2.000e9
.param frf2 = 2.005e9
.param flo = 1.98e9
.param vrf = 'sqrt(8*50*1e-3*pow(10, prf/10))'
.param vrf2 = '(tones - 1)*vrf'

* RF source, 50 ohm, and balun centred on VCM
Vrf rfsource rftone sin(0 {vrf} {frf})
Vrf2 rftone 0 sin(0 {vrf2} {frf2})
Rrf rfsource rf 50
Xbalun rf rfp rfn cm 0 balun_rf
Vcm cm 0 {vcm}

* LO phase voltage
Vlo lo 0 sin(0 1 {flo})

Nmixer rfp rfn lo ifp ifn cm ilomix
Rload ifp ifn 400

* Hold the step at 1 ps
* A step that the solver varies with the two-tone envelope puts its errors
* into the IM3 bins, near -126 dBm at 5 ps. At 1 ps a linear model card
* leaves them below -140 dBm at the maximum input. An abstol of 1e-13
* stopped some runs on their first steps.
.options reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfsource)
tran 1p 250n 0 1p
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let vs = v(rfsource)
wrdata $RECORD ifd vs
.include "$ROOT/benches/cost.spi"
.endc
.end
