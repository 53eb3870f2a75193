TIA at the maximum input
* The DC state and one run at two tones of -15 dBm at the RF port, for the
* mismatch rows of the switch current and the TIA headroom.

.include "$ROOT/benches/tia_twotone.spi"

.control
set wr_singlescale
set wr_vecnames
.include "$ROOT/benches/tia_dc.spi"
.include "$ROOT/benches/tia_max.spi"
.endc
.end
