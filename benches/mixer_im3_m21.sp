ilomix two-tone intermodulation, -21 dBm a tone
.param prf = -21
.include "$ROOT/benches/mixer_im3.spi"
.end
