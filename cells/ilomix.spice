* ilomix top level
* The RF balun (balun_rf) is a lumped model outside the drawn core; a bench
* includes it beside this file. The centre tap RFCT is the VCM net.

.subckt ilomix RF LO IFP IFN VDD VSS

* RF path
Xbalun RF RFP RFN VCM VSS balun_rf
Xquad RFP RFN SUMP SUMN LOP LON VG0 VG0 VSS quad
Xtia SUMP SUMN IFP IFN IFP IFN VDD VSS VTAIL VCASC VBLEED VFCASC VSINK tia

* LO path
Xloamp LO LOA LOA VDD VSS lo_amp
Xlimiter LOA LIMP LIMN VDD VSS limiter
Xchain LIMP LIMN LOP LON VDD VSSL VSS lo_chain
Xwire_lop LOP VSS cparasitic c=20f ; 100 um from the chain to the quad
Xwire_lon LON VSS cparasitic c=20f

* bias, with its loop-break pins joined
Xbias VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK VBLEED VSSL VCASC VFCASC bias
.ends ilomix
