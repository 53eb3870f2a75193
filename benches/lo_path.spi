* LO path from the LO pin to the quad gates
* The including deck sets flo and runs it.
.include "$ROOT/cells/balun_rf.spice"

.param plo = -3
.param flo = 2.68e9
.param vlo = 'sqrt(8*50*1e-3*pow(10, plo/10))'
.param wswitch = 300u

* Supply, with the chain's share on its own meter
Vdd vdd 0 {vdd}
Vchain vdd vddchain 0

* LO source, 50 ohm
Vlo losource 0 sin(0 {vlo} {flo})
Rlo losource lo 50

* LO path
Xamp lo loa loa vdd 0 lo_amp
Xlim loa limp limn vdd 0 limiter
Xchain limp limn lop lon vddchain vssl 0 lo_chain
Xbias vdd 0 vcm vg0 vssl vtail vcasc vbleed vfcasc vsink vbleed vssl vcasc vfcasc bias

* Quad between the balun and the TIA input network
* The TIA stands in as its summing-node network (Cv, Cf to a quiet output, Rf to
* VCM), which is all the switch channels see at the LO frequency.
Xquad rfp rfn sump sumn lop lon vg0 vg0 0 quad
Rrf rfport 0 50
Xbalun rfport rfp rfn vcm 0 balun_rf
XCVP sump 0 cap_cmim w=80u l=80u
XCVN sumn 0 cap_cmim w=80u l=80u
XCFP sump 0 cap_cmim w=30u l=30u
XCFN sumn 0 cap_cmim w=30u l=30u
XRFP sump vcm 0 rppd w=8u l=6u
XRFN sumn vcm 0 rppd w=8u l=6u

* Turn-on replica of one switch, source at VCM, 100 nA x W/L
Evcm vcmcopy 0 vcm 0 1
Iturnon 0 turnon '100e-9*wswitch/0.45u'
Xturnon turnon turnon vcmcopy 0 sg13_hv_nmos w={wswitch} l=0.45u ng=30

