* LO path test setup
* The including deck sets flo and plo and runs it. The LO path is one
* subcircuit, so that the stress probes can walk it.
.include "$ROOT/cells/balun_rf.spice"

* Shunt every node with 1 Tohm: without it gmin stepping found the turn-on
* replica's node singular, and the operating point failed at slow_cold.
.options rshunt=1e12

.param plo = -3
.param flo = 2.68e9
.param vlo = 'sqrt(8*50*1e-3*pow(10, plo/10))'
.param wswitch = 300u

* LO amplifier, limiter, chain, bias and quad
* The TIA stands in as its summing-node network (Cv, Cf to a quiet output, Rf to
* VCM), which is all the switch channels see at the LO frequency.
.subckt lo_path LO LOP LON VCM VG0 VDD VDDCHAIN VSS
Xamp LO LOA LOA VDD VSS lo_amp
Xlim LOA LIMP LIMN VDD VSS limiter
Xchain LIMP LIMN LOP LON VDDCHAIN VSSL VSS lo_chain
Xwire_lop LOP VSS cparasitic c=20f
Xwire_lon LON VSS cparasitic c=20f
Xbias VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK VBLEED VSSL VCASC VFCASC bias
Xquad RFP RFN SUMP SUMN LOP LON VG0 VG0 VSS quad
Rrf RFPORT VSS 50
Xbalun RFPORT RFP RFN VCM VSS balun_rf
XCVP SUMP VSS cap_cmim w=80u l=80u
XCVN SUMN VSS cap_cmim w=80u l=80u
XCFP SUMP VSS cap_cmim w=30u l=30u
XCFN SUMN VSS cap_cmim w=30u l=30u
XRFP SUMP VCM VSS rppd w=8u l=6u
XRFN SUMN VCM VSS rppd w=8u l=6u
.ends lo_path

* Supply, with the chain's share on its own meter
Vdd vdd 0 {vdd}
Vchain vdd vddchain 0

Xpath lo lop lon vcm vg0 vdd vddchain 0 lo_path

* Turn-on replica of one switch, source at VCM, 100 nA x W/L
Evcm vcmcopy 0 vcm 0 1
Iturnon 0 turnon '100e-9*wswitch/0.45u'
Xturnon turnon turnon vcmcopy 0 sg13_hv_nmos w={wswitch} l=0.45u ng=30
