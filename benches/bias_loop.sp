Bias block loop gains
* Each loop of the bias block is broken in turn by a Tian probe at its pin
* pair: the bleeder servo between SERVO and VBLEED, the VSSL regulator between
* its shunt drain (SHUNT) and the rail, and the two cascode-base buffers
* between their outputs (CASCO, FCASCO) and their lines. The TIA and a chain
* load are attached. A loop whose gain never reaches one (the regulator in
* dropout at a 3.0 V supply) prints its largest gain instead of a margin.

.include "$ROOT/benches/bias_nodeset.spi"

* Shunt every node with 1 Tohm, for the operating point at ff, 3.05 V, 90 C
.options rshunt=1e12

Vdd vdd 0 {vdd}

Xbias vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink servo shunt casco fcasco bias
Xtia sump sumn ifp ifn ifp ifn vdd 0 vtail vcasc vbleed vfcasc vsink tia
Xquad vcm vcm sump sumn 0 0 vg0 vg0 0 quad
Rload ifp ifn 400

* Chain load: its idle current at mid-rail
Rchain vdd vssl 87

* Probes, downstream node first
Vservo vbleed servo dc 0 ac 0
Iservo 0 vbleed dc 0 ac 0
Vrail vssl shunt dc 0 ac 0
Irail 0 vssl dc 0 ac 0
Vcasc vcasc casco dc 0 ac 0
Icasc 0 vcasc dc 0 ac 0
Vfcasc vfcasc fcasco dc 0 ac 0
Ifcasc 0 vfcasc dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Servo loop, voltage then current
alter vservo acmag = 1
ac dec 40 10 10e9
alter vservo acmag = 0
alter iservo acmag = 1
ac dec 40 10 10e9
alter iservo acmag = 0
let tv = -ac1.v(servo)/ac1.v(vbleed)
let ti = ac2.i(vservo)/(1 - ac2.i(vservo))
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata servo.txt lg

* Rail regulator loop, voltage then current
alter vrail acmag = 1
ac dec 40 10 10e9
alter vrail acmag = 0
alter irail acmag = 1
ac dec 40 10 10e9
alter irail acmag = 0
let tv = -ac3.v(shunt)/ac3.v(vssl)
let ti = ac4.i(vrail)/(1 - ac4.i(vrail))
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata vssl.txt lg

* Cascode base buffer, voltage then current
alter vcasc acmag = 1
ac dec 40 10 10e9
alter vcasc acmag = 0
alter icasc acmag = 1
ac dec 40 10 10e9
alter icasc acmag = 0
let tv = -ac5.v(casco)/ac5.v(vcasc)
let ti = ac6.i(vcasc)/(1 - ac6.i(vcasc))
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata casc.txt lg

* Follower cascode base buffer, voltage then current
alter vfcasc acmag = 1
ac dec 40 10 10e9
alter vfcasc acmag = 0
alter ifcasc acmag = 1
ac dec 40 10 10e9
let tv = -ac7.v(fcasco)/ac7.v(vfcasc)
let ti = ac8.i(vfcasc)/(1 - ac8.i(vfcasc))
let lg = (tv*ti - 1)/(tv + ti + 2)
wrdata fcasc.txt lg
.include "$ROOT/benches/cost.spi"
.endc
.end
