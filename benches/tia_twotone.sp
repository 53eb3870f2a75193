TIA two-tone intercept at 20 and 21 MHz
* Two runs 6 dB apart (two tones of -23 and of -17 dBm at the RF port) give
* the intercept, and a third at the maximum input (two tones of -15 dBm) the
* headroom figures.

.include "$ROOT/benches/tia_twotone.spi"

.control
set wr_singlescale
set wr_vecnames
.include "$ROOT/benches/tia_dc.spi"

* Run the two intercept levels, settle 300 ns, record 1 us
save v(ifp) v(ifn)
tran 0.1n 1.3u 0 0.1n
let ifd = v(ifp) - v(ifn)
wrdata twotone_small.txt ifd
alterparam prf = -17
reset
save v(ifp) v(ifn)
tran 0.1n 1.3u 0 0.1n
let ifd = v(ifp) - v(ifn)
wrdata twotone_large.txt ifd
.include "$ROOT/benches/tia_max.spi"
.endc
.end
