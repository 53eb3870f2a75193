* LO inverter chain

.subckt lo_chain LIMP LIMN LOP LON VDD VSSL VSS

* Stage sizes, both chains, in fingers of NMOS 2 um and PMOS 4 um (3.5 um at stage 8), L = 0.45 um
*   stage            1     2     3     4     5     6     7     8
*   fingers          6     6     8    10    12    16    40    54
*   NMOS W (um)     12    12    16    20    24    32    80   108
*   PMOS W (um)     24    24    32    40    48    64   160   189
*   input coupling  0.6   0.6   0.8         0.07        0.22        pF
*   coupling ratio  0.8   0.8   0.8         0.35        0.35
*   self-bias       8     8     8           8           8           kohm
* Stages 1 to 3 amplify a small signal at 2.68 GHz and are AC-coupled and
* biased at their own threshold, which removes the limiter's and their own
* offsets. Every stage behind them is DC-coupled or coupled at a ratio of at
* most 0.4, so a coupled input that settles at its threshold while its driver
* rests at a rail can only be carried 0.4 of the span from there.
* The DC-coupled stages stretch any duty error by about 2 a stage at ss and
* 90 C, where their edges do not settle within half a period, so a few mV of
* mismatch moved the duty by 10 %. Stages 5 and 7 are coupled and self-biased
* to set the duty again, and only one DC stage follows each of them. Eight
* stages do not invert, so LOP follows LIMP.

* front, LOP side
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

* back, LOP side
XMNP4 P4 P3 VSSL VSS sg13_hv_nmos w=20u l=0.45u ng=10  ; same P/N as stage 3, so it switches at the front's mean
XMPP4 P4 P3 VDD VDD sg13_hv_pmos w=40u l=0.45u ng=10
XCP5 P5I P4 cap_cmim w=6.8u l=6.8u  ; 70 fF against 0.14 pF of gate
XRP5 P5I P5 VSS rhigh w=0.5u l=2.4u  ; 8 kohm, holds the input through a half period at 0.68 GHz
XMNP5 P5 P5I VSSL VSS sg13_hv_nmos w=24u l=0.45u ng=12
XMPP5 P5 P5I VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12
XMNP6 P6 P5 VSSL VSS sg13_hv_nmos w=32u l=0.45u ng=16
XMPP6 P6 P5 VDD VDD sg13_hv_pmos w=64u l=0.45u ng=16
XCP7 P7I P6 cap_cmim w=12.2u l=12.2u  ; 0.22 pF against 0.42 pF of gate
XRP7 P7I P7 VSS rhigh w=0.5u l=2.4u  ; 8 kohm
XMNP7 P7 P7I VSSL VSS sg13_hv_nmos w=80u l=0.45u ng=40  ; wide for its 1.1 V input swing
XMPP7 P7 P7I VDD VDD sg13_hv_pmos w=160u l=0.45u ng=40
XMNP8 LOP P7 VSSL VSS sg13_hv_nmos w=108u l=0.45u ng=54
XMPP8 LOP P7 VDD VDD sg13_hv_pmos w=189u l=0.45u ng=54  ; P/N 1.75 centres the duty into the quad at ss and 90 C

* front, LON side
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

* back, LON side
XMNN4 N4 N3 VSSL VSS sg13_hv_nmos w=20u l=0.45u ng=10
XMPN4 N4 N3 VDD VDD sg13_hv_pmos w=40u l=0.45u ng=10
XCN5 N5I N4 cap_cmim w=6.8u l=6.8u
XRN5 N5I N5 VSS rhigh w=0.5u l=2.4u
XMNN5 N5 N5I VSSL VSS sg13_hv_nmos w=24u l=0.45u ng=12
XMPN5 N5 N5I VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12
XMNN6 N6 N5 VSSL VSS sg13_hv_nmos w=32u l=0.45u ng=16
XMPN6 N6 N5 VDD VDD sg13_hv_pmos w=64u l=0.45u ng=16
XCN7 N7I N6 cap_cmim w=12.2u l=12.2u
XRN7 N7I N7 VSS rhigh w=0.5u l=2.4u
XMNN7 N7 N7I VSSL VSS sg13_hv_nmos w=80u l=0.45u ng=40
XMPN7 N7 N7I VDD VDD sg13_hv_pmos w=160u l=0.45u ng=40
XMNN8 LON N7 VSSL VSS sg13_hv_nmos w=108u l=0.45u ng=54
XMPN8 LON N7 VDD VDD sg13_hv_pmos w=189u l=0.45u ng=54

.ends lo_chain
