* LO pause test setup and run
* The including deck sets the pause in LO periods in the variable
* gap_periods, in a control block ahead of this file.
.include "$ROOT/benches/lo_path.spi"
.param plo = 6
.param flo = 1.98e9
.param pause = 40
.param off = '24/flo'
.param on = '(24 + pause)/flo'

* LO source, 50 ohm, on for 24 periods, off for the pause, then on
Venvelope envelope 0 pwl(0 1 {off} 1 {off + 1p} 0 {on} 0 {on + 1p} 1)
Blo losource 0 V = {vlo}*sin(6.283185307*{flo}*time)*v(envelope)
Rlo losource lo 50

.control
set wr_singlescale
set wr_vecnames
set span_max = 0

* Run the pause, with 36 periods after the restart
* A 20 ps step cap gave the gate voltage, span and currents of a 5 ps cap
* within 1 mV and 0.02 mA at tt, in 90 CPU seconds in place of about 115.
foreach periods $gap_periods
  alterparam pause = $periods
.include "$ROOT/benches/reset.spi"
.include "$ROOT/benches/lo_stress.save.spi"
  save i(vchain)
  let stop = (60 + $periods)/1.98e9
  tran 5p $&stop 0 20p
.include "$ROOT/benches/span.spi"
.include "$ROOT/benches/lo_stress.spi"

  * Take the chain's current running and late in the pause
  let pause_end = (24 + $periods)/1.98e9
  let pause_late = pause_end - 4n
  meas tran running_current avg i(vchain) from=4n to=12n
  meas tran late_current avg i(vchain) from=$&pause_late to=$&pause_end
  let running_ma = 1000*running_current
  let late_ma = 1000*late_current
  echo "lo_gap, $periods periods off: chain current $&running_ma mA running, $&late_ma mA late in the pause"

  * Take the largest span
  let span = v(vdd) - v(xpath.vssl)
  let span_run = vecmax(span)
  echo "lo_gap, $periods periods off: largest span $&span_run V, largest gate voltage so far $stress_vgs V"
  if span_run > $span_max
    set span_max = $&span_run
  end
end

* Print the extremes
echo "running_chain_current_ma = $&running_ma"
echo "pause_chain_current_ma = $&late_ma"
echo "span_max_v = $span_max"
.include "$ROOT/benches/stress_print.spi"
.include "$ROOT/benches/cost.spi"
.endc
