* LO inverter chain

.subckt lo_chain LIMP LIMN LOP LON VDD VSSL VSS

* Stage sizes, both chains, in fingers of NMOS 2 um and PMOS 4 um at L = 0.45 um
*   stage            1     2     3     4     5     6     7     8
*   fingers          6     6     8    11    15    20    27    36
*   NMOS W (um)     12    12    16    22    30    40    54    72
*   PMOS W (um)     24    24    32    44    60    80   108   144
*   input coupling  0.6   0.6   0.8         1                 2.4   pF
*   self-bias       8     8     8           8                 3     kohm
* Stages 1, 2, 3, 5 and 8 are AC-coupled and biased at their own threshold by a
* resistor from their output, so no offset builds up along the chain and each
* phase idles near its threshold without LO, 0.1 to 0.2 V below mid-span.
* Stages 1 to 3 amplify a small signal at 2.68 GHz, where a DC-coupled pair
* multiplies its offset far more than its signal, so each is coupled. Eight
* stages do not invert, so LOP follows LIMP. P/N = 2 is faster than 3 into the
* same load at ss and 90 C. The front self-bias stays at 8 kohm: at 5.5 kohm
* the chain settled faster, but the whole mixer's operating point no longer
* converged at slow_cold.
* Stages 5 and 8 self-bias slowly (8 and 3 kohm, 8 to 10 ns) because the first
* LO pulse after an idle spell can last several periods: a faster self-bias
* let the coupled input sag during it and swing 0.48 V below VSSL on the next
* edge, 3.46 V of gate stress at slow_cold.

* stages 1 to 4, LOP side
XCP1 P1I LIMP cap_cmim w=20u l=20u  ; 0.6 pF, bottom plate on the follower
XRP1 P1I P1 VSS rhigh w=0.5u l=2.4u  ; 8 kohm
XMNP1 P1 P1I VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPP1 P1 P1I VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6
XCP2 P2I P1 cap_cmim w=20u l=20u  ; 0.6 pF
XRP2 P2I P2 VSS rhigh w=0.5u l=2.4u
XMNP2 P2 P2I VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPP2 P2 P2I VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6
XCP3 P3I P2 cap_cmim w=23u l=23u  ; 0.8 pF
XRP3 P3I P3 VSS rhigh w=0.5u l=2.4u
XMNP3 P3 P3I VSSL VSS sg13_hv_nmos w=16u l=0.45u ng=8
XMPP3 P3 P3I VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8
XMNP4 P4 P3 VSSL VSS sg13_hv_nmos w=22u l=0.45u ng=11
XMPP4 P4 P3 VDD VDD sg13_hv_pmos w=44u l=0.45u ng=11

* stages 5 to 8, LOP side
XCP5 P5I P4 cap_cmim w=25.8u l=25.8u  ; 1 pF
XRP5 P5I P5 VSS rhigh w=0.5u l=2.4u  ; 8 kohm
XMNP5 P5 P5I VSSL VSS sg13_hv_nmos w=30u l=0.45u ng=15
XMPP5 P5 P5I VDD VDD sg13_hv_pmos w=60u l=0.45u ng=15
XMNP6 P6 P5 VSSL VSS sg13_hv_nmos w=40u l=0.45u ng=20
XMPP6 P6 P5 VDD VDD sg13_hv_pmos w=80u l=0.45u ng=20
XMNP7 P7 P6 VSSL VSS sg13_hv_nmos w=54u l=0.45u ng=27
XMPP7 P7 P6 VDD VDD sg13_hv_pmos w=108u l=0.45u ng=27
XCP8 P8I P7 cap_cmim w=40u l=40u  ; 2.4 pF
XRP8 P8I LOP VSS rppd w=1u l=11.2u  ; 3 kohm
XMNP8 LOP P8I VSSL VSS sg13_hv_nmos w=72u l=0.45u ng=36
XMPP8 LOP P8I VDD VDD sg13_hv_pmos w=144u l=0.45u ng=36

* stages 1 to 4, LON side
XCN1 N1I LIMN cap_cmim w=20u l=20u
XRN1 N1I N1 VSS rhigh w=0.5u l=2.4u
XMNN1 N1 N1I VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPN1 N1 N1I VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6
XCN2 N2I N1 cap_cmim w=20u l=20u
XRN2 N2I N2 VSS rhigh w=0.5u l=2.4u
XMNN2 N2 N2I VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPN2 N2 N2I VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6
XCN3 N3I N2 cap_cmim w=23u l=23u
XRN3 N3I N3 VSS rhigh w=0.5u l=2.4u
XMNN3 N3 N3I VSSL VSS sg13_hv_nmos w=16u l=0.45u ng=8
XMPN3 N3 N3I VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8
XMNN4 N4 N3 VSSL VSS sg13_hv_nmos w=22u l=0.45u ng=11
XMPN4 N4 N3 VDD VDD sg13_hv_pmos w=44u l=0.45u ng=11

* stages 5 to 8, LON side
XCN5 N5I N4 cap_cmim w=25.8u l=25.8u
XRN5 N5I N5 VSS rhigh w=0.5u l=2.4u
XMNN5 N5 N5I VSSL VSS sg13_hv_nmos w=30u l=0.45u ng=15
XMPN5 N5 N5I VDD VDD sg13_hv_pmos w=60u l=0.45u ng=15
XMNN6 N6 N5 VSSL VSS sg13_hv_nmos w=40u l=0.45u ng=20
XMPN6 N6 N5 VDD VDD sg13_hv_pmos w=80u l=0.45u ng=20
XMNN7 N7 N6 VSSL VSS sg13_hv_nmos w=54u l=0.45u ng=27
XMPN7 N7 N6 VDD VDD sg13_hv_pmos w=108u l=0.45u ng=27
XCN8 N8I N7 cap_cmim w=40u l=40u
XRN8 N8I LON VSS rppd w=1u l=11.2u
XMNN8 LON N8I VSSL VSS sg13_hv_nmos w=72u l=0.45u ng=36
XMPN8 LON N8I VDD VDD sg13_hv_pmos w=144u l=0.45u ng=36

.ends lo_chain
