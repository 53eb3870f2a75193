* TIA run at the maximum input
* Control lines, included inside a .control block after tia_twotone.spi: two
* tones of -15 dBm at the RF port, then the headroom figures.
alterparam prf = -15
reset

* Save the output, the TIA nodes and the follower currents
save v(ifp) v(ifn) v(vdd) v(xpath.xtia.xp) v(xpath.xtia.xn) v(xpath.xtia.tail) v(xpath.xtia.cp) v(xpath.xtia.cn) v(xpath.xtia.fp) v(xpath.xtia.fn) @q.xpath.xtia.xq4p1.qnpn13g2[ic] @q.xpath.xtia.xq4p2.qnpn13g2[ic] @q.xpath.xtia.xq4n1.qnpn13g2[ic] @q.xpath.xtia.xq4n2.qnpn13g2[ic]
tran 0.1n 1.3u 0 0.1n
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
