TIA overload at the absolute maximum input

* The source of tia_twotone at two tones of -5 dBm each at the RF port (peak
* envelope +1 dBm), 10 dB above the maximum input. The output clips; every
* device must stay within its limits: npn13G2 VCE 1.6 V, reverse VBE 1.0 V,
* sg13_hv gate voltages 3.3 V.

.include "$ROOT/benches/tia_path.spi"
.include "$ROOT/benches/tia_nodeset.spi"

.param prf = -5
.param tone = '0.75*2/3.14159265*sqrt(8*50*1e-3*pow(10, prf/10))/2'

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

.control
set wr_singlescale
set wr_vecnames
.include "$ROOT/benches/tia_stress.save.spi"

* Run one envelope period after 300 ns
tran 0.1n 1.3u 0 0.1n
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
wrdata overload.txt ifd
.include "$ROOT/benches/tia_stress.spi"

* Print the largest stress
.include "$ROOT/benches/stress_print.spi"
let swing = vecmax(abs(ifd))
echo "output_peak_v = $&swing"
.include "$ROOT/benches/cost.spi"
.endc
.end
