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

* inject voltage
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10e6 200e9

* inject current
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10e6 200e9

* combine the two runs
let tv = -ac1.v(loa)/ac1.v(fbk)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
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
foreach frequency 0.68e9 2.68e9
  foreach power -3 0 6
    alterparam flo = $frequency
    alterparam plo = $power
.include "$ROOT/benches/reset.spi"
    tran 2p 30n 0 2p
.include "$ROOT/benches/span.spi"
    let vce = v(xamp.col)
    let vbc = v(xamp.base) - v(xamp.col)
    let vbe_reverse = -v(xamp.base)
    meas tran run_vce min vce from=20n to=30n
    meas tran run_vbc max vbc from=20n to=30n
    meas tran run_vbe_reverse max vbe_reverse from=20n to=30n

    * Take the largest VCE of the gain device and every limiter npn13G2
    let vce_q1 = v(xlim.c1) - v(xlim.tail)
    let vce_q2 = v(xlim.c2) - v(xlim.tail)
    let vce_q3 = v(xlim.outn) - v(xlim.c1)
    let vce_q4 = v(xlim.outp) - v(xlim.c2)
    let vce_qf1 = v(xlim.fc1) - v(limp)
    let vce_qf2 = v(xlim.fc2) - v(limn)
    let vce_qt = v(xlim.tail)
    let vce_gain = v(xamp.col)
    foreach device q1 q2 q3 q4 qf1 qf2 qt gain
      meas tran run_vce_max max vce_$device from=10n to=30n
      if run_vce_max > $vce_max
        set vce_max = $&run_vce_max
      end
    end
    meas tran run_base_high max v(xlim.inp) from=20n to=30n
    meas tran run_base_low min v(xlim.inp) from=20n to=30n
    let run_base_swing = (run_base_high - run_base_low)/2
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
    echo "lo_amp at $frequency Hz, $power dBm: smallest VCE $&run_vce V"
  end
end
echo "vce_min_v = $vce_min"
echo "vce_max_v = $vce_max"
echo "vbc_max_v = $vbc_max"
echo "vbe_reverse_max_v = $vbe_reverse_max"
echo "limiter_swing_v = $base_swing_max"
.include "$ROOT/benches/cost.spi"
.endc
.end
