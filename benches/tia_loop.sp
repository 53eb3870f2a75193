TIA differential loop gain with the quad and the RF balun

* The loop is broken between each follower output (IFP, IFN) and the far end
* of its feedback network (FBP, FBN) by a differential probe: a series voltage
* source and a shunt current source on each side, driven in antiphase. The
* return ratio follows from one voltage and one current injection.

.include "$ROOT/cells/balun_rf.spice"
.include "$ROOT/benches/tia_path.spi"
.include "$ROOT/benches/tia_nodeset.spi"

Vdd vdd 0 {vdd}

* RF port terminated in 50 ohm, balun, held quad, TIA and bias
Rrf rf 0 50
Xbalun rf rfp rfn vcm 0 balun_rf
Xpath rfp rfn gateon ifp ifn fbp fbn vdd 0 vcm vssl tia_path
Vgateon gateon vcm 2.3

* loads: 400 ohm at IF, the LO chain's 37 mA on VSSL
Rload ifp ifn 400
Rchain vdd vssl 82

* differential probe
Vprobep fbp ifp dc 0 ac 0.5
Vproben fbn ifn dc 0 ac 0.5 180
Iprobep 0 fbp dc 0 ac 0
Iproben 0 fbn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* Inject voltage
ac dec 40 100k 20G
let vdrive = v(ifp) - v(ifn)
let vload = v(fbp) - v(fbn)
let vsum = v(xpath.sump) - v(xpath.sumn)
let tv = -vdrive/vload
let aol = vdrive/vsum
meas ac open_loop_gain_db find vdb(aol) at=20e6

* Inject current
alter @Vprobep[acmag] = 0
alter @Vproben[acmag] = 0
alter @Iprobep[acmag] = 0.5
alter @Iproben[acmag] = 0.5
alter @Iproben[acphase] = 180
ac dec 40 100k 20G
let idrive = i(Vproben) - i(Vprobep)
let iload = idrive + 1
let ti = -idrive/iload

* Combine both injections into the return ratio
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt lg
.include "$ROOT/benches/cost.spi"
.endc
.end
