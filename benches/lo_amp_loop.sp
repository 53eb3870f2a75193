LO amplifier loop gain
* The loop is broken between LOA and FBK by a Tian probe: a 0 V source in series and a
* current source into FBK, each driven alone in its own AC run.

Vdd vdd 0 {vdd}

.param plo = -3
.param flo = 2.68e9
.param vlo = 'sqrt(8*50*1e-3*pow(10, plo/10))'

* 50 ohm LO source and the limiter load
Vlo src 0 dc 0 ac 0 sin(0 {vlo} {flo})
Rsrc src lo 50
Xamp lo loa fbk vdd 0 lo_amp
Xlim loa limp limn vdd 0 limiter

* Tian probe
Vprobe fbk loa dc 0 ac 0
Iprobe 0 fbk dc 0 ac 0

.control
set num_threads=1

* Sweep the whole loop from 1 MHz
* The emitters of the pair are joined by a capacitor, so the loop is a band-pass whose
* gain rises through one near 100 MHz. Its margin there is printed here, and the
* sweep for the phase margin row starts above it at 200 MHz.
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1e6 200e9
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1e6 200e9
let tv = -ac1.v(loa)/ac1.v(fbk)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let lg = (tv*ti - 1)/(tv + ti + 2)
let lgmag = mag(lg)
let lgphase = 180/pi*cph(lg)
let fmhz = frequency/1e6
let lower_unity_mhz = -1
let lower_phase_deg = 1000
meas ac lower_unity_mhz find fmhz when lgmag=1 rise=1
meas ac lower_phase_deg find lgphase when lgmag=1 rise=1
if lower_phase_deg < 1000
  let phase_margin_lower = 180 - lower_phase_deg
  echo "phase_margin_lower_deg = $&phase_margin_lower"
  echo "lower_unity_mhz = $&lower_unity_mhz"
else
  echo "lo_amp loop: no rising unity crossing from 1 MHz"
end

* Inject voltage, then current, from 200 MHz
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 200e6 200e9
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 200e6 200e9

* Combine the two runs
let tv = -ac3.v(loa)/ac3.v(fbk)
let ti = ac4.i(vprobe)/(1 - ac4.i(vprobe))
let lg = (tv*ti - 1)/(tv + ti + 2)
let lgmag = mag(lg)
let fghz = frequency/1e9
meas ac unity_gain_ghz find fghz when lgmag=1 cross=last

set wr_singlescale
set wr_vecnames
wrdata loop.txt lg

* Match and gain from the LO pin, loop closed
alter vprobe ac = 0
alter iprobe ac = 0
alter vlo ac = 1
ac lin 21 0.68e9 2.68e9
let zin = mag(v(lo)/((v(src) - v(lo))/50))
let gain = mag(v(loa)/v(lo))
meas ac zin_min_ohm min zin
meas ac zin_max_ohm max zin
meas ac gain_min min gain
meas ac gain_max max gain

* Run the LO range at both band edges
set vce_min = 10
set vbc_max = -10
set vbe_reverse_max = -10
set vce_max = -10
set base_swing_max = 0
set loa_swing_min = 10
set s11_max = -100
foreach frequency 0.68e9 2.68e9
  foreach power -3 0 6
    alterparam flo = $frequency
    alterparam plo = $power
.include "$ROOT/benches/reset.spi"
    tran 2p 30n 0 2p
.include "$ROOT/benches/span.spi"

    * Take the gain pair's smallest VCE and largest VBC
    let vce_input = v(xamp.collector) - v(xamp.emitter)
    let vce_held = v(xamp.spill) - v(xamp.heldemitter)
    let vbc_input = v(xamp.base) - v(xamp.collector)
    let vbc_held = v(xamp.held) - v(xamp.spill)
    meas tran run_vce_input min vce_input from=20n to=30n
    meas tran run_vce_held min vce_held from=20n to=30n
    meas tran run_vbc_input max vbc_input from=20n to=30n
    meas tran run_vbc_held max vbc_held from=20n to=30n
    let run_vce = min(run_vce_input, run_vce_held)
    let run_vbc = max(run_vbc_input, run_vbc_held)

    * Take the largest reverse VBE of the pair and the high clamp
    let vbe_reverse_input = v(xamp.emitter) - v(xamp.base)
    let vbe_reverse_held = v(xamp.heldemitter) - v(xamp.held)
    let vbe_reverse_clamp = -v(xamp.highclamp)
    let run_vbe_reverse = -10
    foreach device input held clamp
      meas tran run_vbe_reverse_device max vbe_reverse_$device from=20n to=30n
      if run_vbe_reverse_device > run_vbe_reverse
        let run_vbe_reverse = run_vbe_reverse_device
      end
    end

    * Take the largest VCE of every amplifier and limiter npn13G2
    let vce_q1 = v(xlim.c1) - v(xlim.tail)
    let vce_q2 = v(xlim.c2) - v(xlim.tail)
    let vce_q3 = v(xlim.outn) - v(xlim.c1)
    let vce_q4 = v(xlim.outp) - v(xlim.c2)
    let vce_qf1 = v(xlim.fc1) - v(limp)
    let vce_qf2 = v(xlim.fc2) - v(limn)
    let vce_qt = v(xlim.tail)
    let vce_qa = vce_input
    let vce_qb = vce_held
    let vce_qta = v(xamp.emitter)
    let vce_qtb = v(xamp.heldemitter)
    let vce_qhigh = v(xamp.base)
    let vce_qrep = v(xamp.replica) - v(xamp.shift)
    let vce_qref = v(xamp.mirror)
    let vce_qhighref = v(xamp.highref)
    foreach device q1 q2 q3 q4 qf1 qf2 qt qa qb qta qtb qhigh qrep qref qhighref
      meas tran run_vce_max max vce_$device from=10n to=30n
      if run_vce_max > $vce_max
        set vce_max = $&run_vce_max
      end
    end

    * Take the LOA swing and the limiter base swing
    meas tran run_loa_high max v(loa) from=20n to=30n
    meas tran run_loa_low min v(loa) from=20n to=30n
    let run_loa_swing = run_loa_high - run_loa_low
    meas tran run_base_high max v(xlim.inp) from=20n to=30n
    meas tran run_base_low min v(xlim.inp) from=20n to=30n
    let run_base_swing = (run_base_high - run_base_low)/2

    * Take the fundamental of the LO pin voltage and current over whole periods
    let periods = floor(10n*$frequency)
    let window_start = 30n - periods/$frequency
    let phase = 2*pi*$frequency*time
    let port_current = (v(src) - v(lo))/50
    let voltage_cos = v(lo)*cos(phase)
    let voltage_sin = v(lo)*sin(phase)
    let current_cos = port_current*cos(phase)
    let current_sin = port_current*sin(phase)
    meas tran run_voltage_cos integ voltage_cos from=$&window_start to=30n
    meas tran run_voltage_sin integ voltage_sin from=$&window_start to=30n
    meas tran run_current_cos integ current_cos from=$&window_start to=30n
    meas tran run_current_sin integ current_sin from=$&window_start to=30n
    let current_square = run_current_cos^2 + run_current_sin^2
    let run_zin_real = (run_voltage_cos*run_current_cos + run_voltage_sin*run_current_sin)/current_square
    let run_zin_imag = (run_voltage_sin*run_current_cos - run_voltage_cos*run_current_sin)/current_square
    let reflection_square = ((run_zin_real - 50)^2 + run_zin_imag^2)/((run_zin_real + 50)^2 + run_zin_imag^2)
    let run_s11_db = 10*log10(reflection_square)

    * Keep the worst of the runs
    if run_vce < $vce_min
      set vce_min = $&run_vce
    end
    if run_vbc > $vbc_max
      set vbc_max = $&run_vbc
    end
    if run_vbe_reverse > $vbe_reverse_max
      set vbe_reverse_max = $&run_vbe_reverse
    end
    if run_base_swing > $base_swing_max
      set base_swing_max = $&run_base_swing
    end
    if run_loa_swing < $loa_swing_min
      set loa_swing_min = $&run_loa_swing
    end
    if run_s11_db > $s11_max
      set s11_max = $&run_s11_db
    end
    echo "lo_amp at $frequency Hz, $power dBm: VCE $&run_vce V, VBC $&run_vbc V, LOA $&run_loa_swing V pp, limiter base $&run_base_swing V, Zin $&run_zin_real + j $&run_zin_imag ohm, S11 $&run_s11_db dB"
  end
end
echo "vce_min_v = $vce_min"
echo "vce_max_v = $vce_max"
echo "vbc_max_v = $vbc_max"
echo "vbe_reverse_max_v = $vbe_reverse_max"
echo "limiter_swing_v = $base_swing_max"
echo "loa_swing_min_v = $loa_swing_min"
echo "s11_max_db = $s11_max"
.include "$ROOT/benches/cost.spi"
.endc
.end
