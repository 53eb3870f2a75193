* LO inverter chain

.subckt lo_chain LIMP LIMN LOP LON VDD VSSL VSS

* Stage sizes, both chains, in fingers of NMOS 2 um and PMOS 4 um at L = 0.45 um
*   stage            1     2     3     4     5     6     7
*   fingers          6     8    11    15    20    27    36
*   NMOS W (um)     12    16    22    30    40    54    72
*   PMOS W (um)     24    32    44    60    80   108   144
*   input coupling  0.6   0.6         1                 2.4   pF
*   self-bias       11    11          3                 1     kohm
* Stages 1, 2, 4 and 7 are AC-coupled and biased at their own threshold, so no
* offset builds up along the chain and each phase idles at mid-span without LO.
* Stages 1 and 2 still amplify a small signal at 2.68 GHz, where a DC-coupled
* pair multiplies its offset far more than its signal, so both are coupled.

* stage 1 input, LOP side
XCP1 P0 LIMN cap_cmim w=20u l=20u              ; 0.6 pF, bottom plate on the follower
XRP1 P0 P1 VSS rhigh w=0.5u l=3.3u             ; 11 kohm, 8 ns with the stage input

* stages 1 to 3, LOP side
XMNP1 P1 P0 VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPP1 P1 P0 VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6      ; P/N = 2, faster than 3 at the same load
XCP2 P1B P1 cap_cmim w=20u l=20u              ; 0.6 pF, five times the stage input
XRP2 P1B P2 VSS rhigh w=0.5u l=3.3u             ; 11 kohm
XMNP2 P2 P1B VSSL VSS sg13_hv_nmos w=16u l=0.45u ng=8
XMPP2 P2 P1B VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8
XMNP3 P3 P2 VSSL VSS sg13_hv_nmos w=22u l=0.45u ng=11
XMPP3 P3 P2 VDD VDD sg13_hv_pmos w=44u l=0.45u ng=11
Xwire_p1 P1 VSS cparasitic c=5f
Xwire_p1b P1B VSS cparasitic c=6f
Xwire_p2 P2 VSS cparasitic c=6f
Xwire_p3 P3 VSS cparasitic c=8f

* stage 4 input, LOP side
XCP4 P3B P3 cap_cmim w=25.8u l=25.8u           ; 1 pF, about five times the stage input
XRP4 P3B P4 VSS rppd w=1u l=11.2u             ; 3 kohm, 4 ns
Xwire_p3b P3B VSS cparasitic c=10f             ; MIM bottom plate and strap

* stages 4 to 7, LOP side
XMNP4 P4 P3B VSSL VSS sg13_hv_nmos w=30u l=0.45u ng=15
XMPP4 P4 P3B VDD VDD sg13_hv_pmos w=60u l=0.45u ng=15
XMNP5 P5 P4 VSSL VSS sg13_hv_nmos w=40u l=0.45u ng=20
XMPP5 P5 P4 VDD VDD sg13_hv_pmos w=80u l=0.45u ng=20
XMNP6 P6 P5 VSSL VSS sg13_hv_nmos w=54u l=0.45u ng=27
XMPP6 P6 P5 VDD VDD sg13_hv_pmos w=108u l=0.45u ng=27
XCP7 P6B P6 cap_cmim w=40u l=40u               ; 2.4 pF, about five times the last stage input
XRP7 P6B LOP VSS rppd w=1u l=3.75u            ; 1 kohm, 3 ns
XMNP7 LOP P6B VSSL VSS sg13_hv_nmos w=72u l=0.45u ng=36
XMPP7 LOP P6B VDD VDD sg13_hv_pmos w=144u l=0.45u ng=36
Xwire_p4 P4 VSS cparasitic c=10f
Xwire_p5 P5 VSS cparasitic c=13f
Xwire_p6 P6 VSS cparasitic c=18f
Xwire_p6b P6B VSS cparasitic c=25f
Xwire_lop LOP VSS cparasitic c=60f             ; 300 um to the quad

* stage 1 input, LON side
XCN1 N0 LIMP cap_cmim w=20u l=20u
XRN1 N0 N1 VSS rhigh w=0.5u l=3.3u

* stages 1 to 3, LON side
XMNN1 N1 N0 VSSL VSS sg13_hv_nmos w=12u l=0.45u ng=6
XMPN1 N1 N0 VDD VDD sg13_hv_pmos w=24u l=0.45u ng=6
XCN2 N1B N1 cap_cmim w=20u l=20u
XRN2 N1B N2 VSS rhigh w=0.5u l=3.3u
XMNN2 N2 N1B VSSL VSS sg13_hv_nmos w=16u l=0.45u ng=8
XMPN2 N2 N1B VDD VDD sg13_hv_pmos w=32u l=0.45u ng=8
XMNN3 N3 N2 VSSL VSS sg13_hv_nmos w=22u l=0.45u ng=11
XMPN3 N3 N2 VDD VDD sg13_hv_pmos w=44u l=0.45u ng=11
Xwire_n1 N1 VSS cparasitic c=5f
Xwire_n1b N1B VSS cparasitic c=6f
Xwire_n2 N2 VSS cparasitic c=6f
Xwire_n3 N3 VSS cparasitic c=8f

* stage 4 input, LON side
XCN4 N3B N3 cap_cmim w=25.8u l=25.8u
XRN4 N3B N4 VSS rppd w=1u l=11.2u
Xwire_n3b N3B VSS cparasitic c=10f

* stages 4 to 7, LON side
XMNN4 N4 N3B VSSL VSS sg13_hv_nmos w=30u l=0.45u ng=15
XMPN4 N4 N3B VDD VDD sg13_hv_pmos w=60u l=0.45u ng=15
XMNN5 N5 N4 VSSL VSS sg13_hv_nmos w=40u l=0.45u ng=20
XMPN5 N5 N4 VDD VDD sg13_hv_pmos w=80u l=0.45u ng=20
XMNN6 N6 N5 VSSL VSS sg13_hv_nmos w=54u l=0.45u ng=27
XMPN6 N6 N5 VDD VDD sg13_hv_pmos w=108u l=0.45u ng=27
XCN7 N6B N6 cap_cmim w=40u l=40u
XRN7 N6B LON VSS rppd w=1u l=3.75u
XMNN7 LON N6B VSSL VSS sg13_hv_nmos w=72u l=0.45u ng=36
XMPN7 LON N6B VDD VDD sg13_hv_pmos w=144u l=0.45u ng=36
Xwire_n4 N4 VSS cparasitic c=10f
Xwire_n5 N5 VSS cparasitic c=13f
Xwire_n6 N6 VSS cparasitic c=18f
Xwire_n6b N6B VSS cparasitic c=25f
Xwire_lon LON VSS cparasitic c=60f

.ends lo_chain
