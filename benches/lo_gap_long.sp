LO path through a long LO pause
* The lo_gap run with the LO away for 1980 periods (1 us). The chain runs
* free at a few hundred MHz through the pause, so the run costs about
* 1000 CPU seconds, and it is a make target outside CI.

.control
set gap_periods = 1980
.endc
.include "$ROOT/benches/lo_gap.spi"
.end
