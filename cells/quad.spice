* Switching quad

.subckt quad RFP RFN SUMP SUMN LOP LON VGP VGN VSS

* switches, gates AC-coupled from the chain and biased from VG0
* Each phase has its own bias pin (VGP, VGN), joined to VG0 at the top, so a
* bench can hold the switches in one state.
* Coupling about 0.6 of the chain span: an idle-latched chain starting up lifts a gate by
* 0.6 x 3.05 V, which keeps VGS below 3.3 V with VG0 at its highest (ss, -40 C).
XM1 RFP G1 SUMP VSS sg13_hv_nmos w=300u l=0.45u ng=30    ; 8 ohm at the tt on level
XC1 G1 LOP cap_cmim w=24.44u l=24.44u           ; 0.9 pF, bottom plate on the chain
XR1 G1 VGP VSS rppd w=0.5u l=12.96u             ; 6.8 kohm, 9 ns settling

XM2 RFN G2 SUMN VSS sg13_hv_nmos w=300u l=0.45u ng=30
XC2 G2 LOP cap_cmim w=24.44u l=24.44u
XR2 G2 VGP VSS rppd w=0.5u l=12.96u

XM3 RFP G3 SUMN VSS sg13_hv_nmos w=300u l=0.45u ng=30
XC3 G3 LON cap_cmim w=24.44u l=24.44u
XR3 G3 VGN VSS rppd w=0.5u l=12.96u

XM4 RFN G4 SUMP VSS sg13_hv_nmos w=300u l=0.45u ng=30
XC4 G4 LON cap_cmim w=24.44u l=24.44u
XR4 G4 VGN VSS rppd w=0.5u l=12.96u

.ends quad
