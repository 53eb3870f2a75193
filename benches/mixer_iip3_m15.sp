ilomix transistor intercept, -15 dBm a tone
* Tighten the tolerance
* At reltol 1e-4 the IM3 bins of -21 and -18 dBm tones rose with the tones
* at about 1 dB per dB, an error floor and not a product.
.options reltol=1e-5
.param prf = -15
.include "$ROOT/benches/mixer_im3.spi"
.end
