* IF transimpedance amplifier

.subckt tia SUMP SUMN IFP IFN FBP FBN VDD VSS VTAIL VCASC VBLEED VFCASC VSINK

* input pair, positive half
XQ1P1 XP SUMP TAIL VSS npn13G2 Nx=10 ; 60 NX a side keeps rb and noise low at 0.13 mA per NX
XQ1P2 XP SUMP TAIL VSS npn13G2 Nx=10
XQ1P3 XP SUMP TAIL VSS npn13G2 Nx=10
XQ1P4 XP SUMP TAIL VSS npn13G2 Nx=10
XQ1P5 XP SUMP TAIL VSS npn13G2 Nx=10
XQ1P6 XP SUMP TAIL VSS npn13G2 Nx=10

* input pair, negative half
XQ1N1 XN SUMN TAIL VSS npn13G2 Nx=10
XQ1N2 XN SUMN TAIL VSS npn13G2 Nx=10
XQ1N3 XN SUMN TAIL VSS npn13G2 Nx=10
XQ1N4 XN SUMN TAIL VSS npn13G2 Nx=10
XQ1N5 XN SUMN TAIL VSS npn13G2 Nx=10
XQ1N6 XN SUMN TAIL VSS npn13G2 Nx=10

* pair cascodes
XQ2P1 CP VCASC XP VSS npn13G2 Nx=10 ; 20 NX a side, 0.4 mA per NX, small collector load
XQ2P2 CP VCASC XP VSS npn13G2 Nx=10
XQ2N1 CN VCASC XN VSS npn13G2 Nx=10
XQ2N2 CN VCASC XN VSS npn13G2 Nx=10

* tail
XMT TAIL VTAIL VSS VSS sg13_hv_nmos w=4000u l=1u ng=200 ; 16 mA at 4 uA/um, saturated from 0.2 V, one large device matches the replica

* collector loads
XRCP VDD CP VSS rppd w=4u l=32u ; about 1.3 kohm, carries the eighth that is not bled and sets the open-loop gain at 20 MHz
XRCN VDD CN VSS rppd w=4u l=32u

* bleeding sources
XMBP CP VBLEED VDD VDD sg13_hv_pmos w=2400u l=1u ng=80 ; 7 mA, stays saturated with 0.45 V of VSD on the signal peaks at slow_cold
XMBN CN VBLEED VDD VDD sg13_hv_pmos w=2400u l=1u ng=80

* collector compensation
XCC CP CN cap_cmim w=20u l=20u ; 0.6 pF across the collectors

* collector clamp
* Above the maximum input the followers cut off and the pair steers the whole
* tail to one side. The NMOS diodes then carry the idle side's load current
* across, so the collector common mode holds and no cascode or follower passes
* 1.6 V. Their body effect keeps them off at the maximum input, and L = 1 um
* keeps the leakage low enough for the intercept.
XMKP CN CN CP VSS sg13_hv_nmos w=300u l=1u ng=10
XMKN CP CP CN VSS sg13_hv_nmos w=300u l=1u ng=10

* output followers
XQ4P1 FP CP IFP VSS npn13G2 Nx=10 ; 20 NX, 0.37 mA per NX, 17 mA peaks stay in range
XQ4P2 FP CP IFP VSS npn13G2 Nx=10
XQ4N1 FN CN IFN VSS npn13G2 Nx=10
XQ4N2 FN CN IFN VSS npn13G2 Nx=10

* follower cascodes
XQ5P1 VDD VFCASC FP VSS npn13G2 Nx=10 ; shares VDD - VCM with the follower
XQ5P2 VDD VFCASC FP VSS npn13G2 Nx=10
XQ5N1 VDD VFCASC FN VSS npn13G2 Nx=10
XQ5N2 VDD VFCASC FN VSS npn13G2 Nx=10

* follower keep-alive and clamp
* When an overload cuts a follower off, the resistor keeps its cascode on and
* the two diodes hold its VCE near 1.3 V at 90 C, so it stays below 1.6 V at
* 3.6 V. Near the maximum input they begin to conduct into the output node,
* where the feedback suppresses their nonlinearity.
XRKP FP IFP VSS rppd w=1u l=19u ; 5 kohm, 0.2 mA
XRKN FN IFN VSS rppd w=1u l=19u
XDKP1 FP FP DKP VSS npn13G2 Nx=10 selft=1e-6 ; well under 1 mW up to the maximum input
XDKP2 DKP DKP IFP VSS npn13G2 Nx=10 selft=1e-6
XDKN1 FN FN DKN VSS npn13G2 Nx=10 selft=1e-6
XDKN2 DKN DKN IFN VSS npn13G2 Nx=10 selft=1e-6

* follower sinks
XMFP IFP VSINK VSS VSS sg13_hv_nmos w=740u l=1u ng=37 ; 7.5 mA in 37 fingers of the bias reference, 6.4 mA at cold against a 5 mA peak demand
XMFN IFN VSINK VSS VSS sg13_hv_nmos w=740u l=1u ng=37

* feedback
XRFP SUMP FBP VSS rppd w=8u l=4u ; near 140 ohm, 0.6 dB less gain than 150 ohm for the intercept spread at cold
XRFN SUMN FBN VSS rppd w=8u l=4u
XCFP SUMP FBP cap_cmim w=36u l=36u ; 1.95 pF, feedback pole near 580 MHz
XCFN SUMN FBN cap_cmim w=36u l=36u

* summing node shunts
XCVP SUMP VSS cap_cmim w=80u l=80u ; 9.6 pF, shorts up-converted RF with the switch resistance
XCVN SUMN VSS cap_cmim w=80u l=80u

* wire loads
Xwire_sump SUMP VSS cparasitic c=40f ; 200 um from the quad
Xwire_sumn SUMN VSS cparasitic c=40f
Xwire_cp CP VSS cparasitic c=30f ; 150 um across the pair and loads
Xwire_cn CN VSS cparasitic c=30f
Xwire_ifp IFP VSS cparasitic c=40f ; 200 um to the output pads
Xwire_ifn IFN VSS cparasitic c=40f
Xwire_tail TAIL VSS cparasitic c=30f
Xwire_bleed VBLEED VSS cparasitic c=30f
Xwire_casc VCASC VSS cparasitic c=30f
.ends tia
