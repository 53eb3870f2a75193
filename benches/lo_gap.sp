LO path through an LO pause
* The LO at +6 dBm and 1.98 GHz stops for 40 periods (20.2 ns) and starts
* again. While it is away the front of the chain drifts back to its
* threshold, the back rests at a rail and the chain's current falls, so the
* rail regulator must hold the span through both steps of the current. The
* envelope switches on zero crossings of the sine, and its corners are
* breakpoints, so the solver lands on each restart.

.control
set gap_periods = 40
.endc
.include "$ROOT/benches/lo_gap.spi"
.end
