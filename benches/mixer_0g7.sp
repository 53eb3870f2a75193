ilomix conversion gain, RF 0.70e9 Hz
.param frf = 0.70e9
.param flo = 0.68e9
.include "$ROOT/benches/mixer.spi"
.control
.include "$ROOT/benches/cost.spi"
.endc
.end
