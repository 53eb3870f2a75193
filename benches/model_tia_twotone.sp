TIA two-tone for the model polynomial
* tia_twotone's source and held quad, with IF tones at 20 and 25 MHz, where
* the model's two RF tones at 2.000 and 2.005 GHz land, at the maximum input
* (two tones of -15 dBm at the RF port). The record is one common period of
* 200 ns after 300 ns of settling, and it holds the TIA's input current and
* voltage.

.include "$ROOT/benches/tia_path.spi"
.include "$ROOT/benches/tia_nodeset.spi"

.param prf = -15
.param tone = '0.75*2/3.14159265*sqrt(8*50*1e-3*pow(10, prf/10))/2'

* Tighten the tolerances, as tia_twotone does
.options reltol=1e-6 abstol=1e-14 vntol=1e-8

Vdd vdd 0 {vdd}

* two-tone source
Vtone1p srcp midp dc 0 sin(0 {tone} 20e6)
Vtone2p midp vcm dc 0 sin(0 {tone} 25e6)
Vtone1n srcn midn dc 0 sin(0 {-tone} 20e6)
Vtone2n midn vcm dc 0 sin(0 {-tone} 25e6)
Rsrcp srcp rfp 14.06
Rsrcn srcn rfn 14.06

* held quad, TIA and bias, LOP gates 2.3 V above VCM
Xpath rfp rfn gateon ifp ifn ifp ifn vdd 0 vcm vssl tia_path
Vgateon gateon vcm 2.3

* loads: 400 ohm at IF, the LO chain's 37 mA on VSSL
Rload ifp ifn 400
Rchain vdd vssl 82

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(xpath.sump) v(xpath.sumn) i(Vtone2p) i(Vtone2n)
tran 0.1n 500n 0 0.1n
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
let iin = (i(Vtone2n) - i(Vtone2p))/2
let vin = (v(xpath.sump) - v(xpath.sumn))/2
wrdata tia_twotone.txt ifd iin vin
.include "$ROOT/benches/cost.spi"
.endc
.end
