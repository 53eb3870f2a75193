* TIA two-tone test setup
* The source is the RF port seen at IF through the balun and the commutating
* quad: 50 ohm times n^2 (n = 0.75), 14.06 ohm a side, centred on VCM, with
* the EMF scaled by n and by 2/pi. The balun's loss is left out, so the drive
* errs high. The quad holds its LOP pair on. The including deck sets prf, the
* available power of each tone at the RF port, with alterparam.

.include "$ROOT/benches/tia_path.spi"
.include "$ROOT/benches/tia_nodeset.spi"

.param prf = -23
.param tone = '0.75*2/3.14159265*sqrt(8*50*1e-3*pow(10, prf/10))/2'

* Tighten the tolerances
* At reltol 1e-4 the IM3 of the lower level sat on a numerical error near
* -120 dBm and moved the two intercepts 1 dB apart at tt.
.options reltol=1e-6 abstol=1e-14 vntol=1e-8

Vdd vdd 0 {vdd}

* two-tone source
Vtone1p srcp midp dc 0 sin(0 {tone} 20e6)
Vtone2p midp vcm dc 0 sin(0 {tone} 21e6)
Vtone1n srcn midn dc 0 sin(0 {-tone} 20e6)
Vtone2n midn vcm dc 0 sin(0 {-tone} 21e6)
Rsrcp srcp rfp 14.06
Rsrcn srcn rfn 14.06

* held quad, TIA and bias, LOP gates 2.3 V above VCM
Xpath rfp rfn gateon ifp ifn ifp ifn vdd 0 vcm vssl tia_path
Vgateon gateon vcm 2.3

* loads: 400 ohm at IF, the LO chain's 37 mA on VSSL
Rload ifp ifn 400
Rchain vdd vssl 82

