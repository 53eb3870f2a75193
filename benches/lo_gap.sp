LO path through an LO pause
* The LO at +6 dBm and 1.98 GHz stops for 40 periods and starts again. While
* it is away the front of the chain drifts back to its threshold, and the
* DC-coupled stages turn that drift into single edges that reach the coupled
* inputs behind them. Each switch of the source falls on a zero crossing.

.include "$ROOT/benches/lo_path.spi"
.param plo = 6
.param flo = 1.98e9

* LO source, 50 ohm, on for 24 periods, off for 40, then on
Blo losource 0 V = {vlo}*sin(6.283185307*{flo}*time)*((time < 24/{flo}) + (time > 64/{flo}))
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames
.include "$ROOT/benches/lo_stress.save.spi"

* Clear running extremes
set stress_vce = -1
set stress_vbe_reverse = -1
set stress_icnx = -1
set stress_vgs = -1

save i(vchain)
tran 5p 50n 0 5p
.include "$ROOT/benches/lo_stress.spi"

* Take the chain's current late in the pause
meas tran pause_current avg i(vchain) from=20n to=32n
let pause_chain_current = 1000*pause_current
echo "pause_chain_current_ma = $&pause_chain_current"

* Print the extremes
echo "vgs_max_v = $stress_vgs"
echo "vce_max_v = $stress_vce"
echo "vbe_reverse_max_v = $stress_vbe_reverse"
.endc
.end
