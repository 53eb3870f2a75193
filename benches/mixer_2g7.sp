ilomix conversion gain, RF 2.70e9 Hz
.param frf = 2.70e9
.param flo = 2.68e9
.include "$ROOT/benches/mixer.spi"
.control
.include "$ROOT/benches/cost.spi"
.endc
.end
