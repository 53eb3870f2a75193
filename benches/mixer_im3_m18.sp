ilomix two-tone intermodulation, -18 dBm a tone
.param prf = -18
.include "$ROOT/benches/mixer_im3.spi"
.end
