TIA transimpedance for the model
* The TIA and its bias block with the quad attached and held off, and the
* 400 ohm load. A differential current source between the summing nodes
* gives the transfer and the input impedance, for the transimpedance, the
* output pole and the summing-node network.

.include "$ROOT/cells/balun_rf.spice"
.include "$ROOT/benches/tia_path.spi"
.include "$ROOT/benches/tia_nodeset.spi"

Vdd vdd 0 {vdd}

* RF port terminated, balun, quad held off, TIA and bias
Rrf rf 0 50
Xbalun rf rfp rfn vcm 0 balun_rf
Xpath rfp rfn 0 ifp ifn ifp ifn vdd 0 vcm vssl tia_path

* loads: 400 ohm at IF, the LO chain's 37 mA on VSSL
Rload ifp ifn 400
Rchain vdd vssl 82

* Drive a differential current into SUMP, out of SUMN
Iin xpath.sumn xpath.sump dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Report the DC state
op
let vcm_dc = v(vcm)
echo "tia_vcm_v = $&vcm_dc"

* Take the transfer and the input impedance
ac dec 20 1e6 20e9
let zt = -(v(ifp) - v(ifn))
let zin = (v(xpath.sump) - v(xpath.sumn))/2
wrdata tia_ac.txt zt zin
.include "$ROOT/benches/cost.spi"
.endc
.end
