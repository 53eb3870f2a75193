TIA two-tone intercept at 20 and 21 MHz

* The source is the RF port seen at IF through the balun and the commutating
* quad: 50 ohm times n^2 (n = 0.75), 14.06 ohm a side, centred on VCM, with
* the EMF scaled by n and by 2/pi. The balun's loss is left out, so the drive
* errs high. Two runs 6 dB apart (two tones of -23 and of -17 dBm at the RF
* port) give the intercept, and a third at the maximum input (two tones of
* -15 dBm) the headroom figures. The quad holds its LOP pair on.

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

.control
set wr_singlescale
set wr_vecnames

* Report the DC state
op
let switch_dc = 1000*abs(i(Vtone2p))
if abs(i(Vtone2n)) > abs(i(Vtone2p))
  let switch_dc = 1000*abs(i(Vtone2n))
end
let ifcm_offset = 1000*((v(ifp) + v(ifn))/2 - v(vcm))
echo "switch_dc_ma = $&switch_dc"
echo "ifcm_offset_mv = $&ifcm_offset"

* Run the two intercept levels, settle 100 ns, record 1 us
* Cap the step at 0.2 ns, because at 0.25 ns the uneven steps moved the
* lower level's intercept by 0.1 dB.
save v(ifp) v(ifn)
tran 0.1n 1.1u 0 0.2n
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
wrdata twotone_small.txt ifd
alterparam prf = -17
.include "$ROOT/benches/reset.spi"
save v(ifp) v(ifn)
tran 0.1n 1.1u 0 0.2n
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
wrdata twotone_large.txt ifd

* Run the maximum input
alterparam prf = -15
.include "$ROOT/benches/reset.spi"

* Save the output, the TIA nodes and the follower currents
save v(ifp) v(ifn) v(vdd) v(xpath.xtia.xp) v(xpath.xtia.xn) v(xpath.xtia.tail) v(xpath.xtia.cp) v(xpath.xtia.cn) v(xpath.xtia.fp) v(xpath.xtia.fn) @q.xpath.xtia.xq4p1.qnpn13g2[ic] @q.xpath.xtia.xq4p2.qnpn13g2[ic] @q.xpath.xtia.xq4n1.qnpn13g2[ic] @q.xpath.xtia.xq4n2.qnpn13g2[ic]
tran 0.1n 1.1u 0 0.2n
.include "$ROOT/benches/span.spi"
let ifd = v(ifp) - v(ifn)
wrdata twotone_max.txt ifd

* Find the smallest VCE of any TIA npn13G2 (pair, cascode, follower, follower cascode)
let vce = vecmin(v(xpath.xtia.xp) - v(xpath.xtia.tail))
let now = vecmin(v(xpath.xtia.xn) - v(xpath.xtia.tail))
if now < vce
  let vce = now
end
let now = vecmin(v(xpath.xtia.cp) - v(xpath.xtia.xp))
if now < vce
  let vce = now
end
let now = vecmin(v(xpath.xtia.cn) - v(xpath.xtia.xn))
if now < vce
  let vce = now
end
let now = vecmin(v(xpath.xtia.fp) - v(ifp))
if now < vce
  let vce = now
end
let now = vecmin(v(xpath.xtia.fn) - v(ifn))
if now < vce
  let vce = now
end
let now = vecmin(v(vdd) - v(xpath.xtia.fp))
if now < vce
  let vce = now
end
let now = vecmin(v(vdd) - v(xpath.xtia.fn))
if now < vce
  let vce = now
end

* Find the smallest follower current
let followp = @q.xpath.xtia.xq4p1.qnpn13g2[ic] + @q.xpath.xtia.xq4p2.qnpn13g2[ic]
let follown = @q.xpath.xtia.xq4n1.qnpn13g2[ic] + @q.xpath.xtia.xq4n2.qnpn13g2[ic]
if length(followp) < 1000
  echo "follower currents were not saved"
  quit 1
end
let follower_min = 1000*vecmin(followp)
if 1000*vecmin(follown) < follower_min
  let follower_min = 1000*vecmin(follown)
end
echo "vce_min_v = $&vce"
echo "follower_min_ma = $&follower_min"
.include "$ROOT/benches/cost.spi"
.endc
.end
