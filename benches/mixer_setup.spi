* Whole-mixer test setup
* The including deck sets frf, flo, prf (dBm available a tone), plo (dBm), and
* tones (1 or 2) with frf2 for a second RF tone at the level of the first.

.include "$ROOT/cells/balun_rf.spice"
.include "$ROOT/cells/ilomix.spice"
.include "$ROOT/benches/mixer_nodeset.spi"

* Set levels
.param vrf = 'sqrt(8*50*1e-3*pow(10, prf/10))'
.param vlo = 'sqrt(8*50*1e-3*pow(10, plo/10))'
.param vrf2 = '(tones - 1)*vrf'

* Supply
Vdd vdd 0 {vdd}

* RF source, 50 ohm, with a current probe at the port
Vrf rfsource rftone sin(0 {vrf} {frf})
Vrf2 rftone 0 sin(0 {vrf2} {frf2})
Rrf rfsource rfmeter 50
Vrfmeter rfmeter rf 0

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

* Load, 400 ohm differential
Rload ifp ifn 400

Xdut rf lo ifp ifn vdd 0 ilomix

* Turn-on replica of one switch, source at VCM, 100 nA x W/L
Evcm vcmcopy 0 xdut.vcm 0 1
Iturnon 0 turnon 'turnon_current'
Xturnon turnon turnon vcmcopy 0 sg13_hv_nmos w=300u l=0.45u ng=30
.param turnon_current = '100e-9*300/0.45'

