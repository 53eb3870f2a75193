* LO input amplifier

.subckt lo_amp LO LOA FBK VDD VSS

* Couple the input
XCIN LO IN cap_cmim w=129u l=129u              ; 25 pF, 9 ohm at 0.68 GHz
XR1 IN BASE VSS rppd w=10u l=1.193u            ; 38 ohm unit, 10 um for the +6 dBm current
Xwire_lo LO VSS cparasitic c=60f               ; 300 um from the pad
Xwire_base BASE VSS cparasitic c=15f

* Feed back through four R1 units
XR2A FBK FEED1 VSS rppd w=10u l=1.193u
XR2B FEED1 FEED2 VSS rppd w=10u l=1.193u
XR2C FEED2 FEED3 VSS rppd w=10u l=1.193u
XR2D FEED3 FEED VSS rppd w=10u l=1.193u
XCFB FEED BASE cap_cmim w=81.6u l=81.6u        ; 10 pF DC block

* Steer the tail
* Each emitter has its own half of the tail, joined by CE at the LO frequency. The pair
* then steers the whole tail at the LO but has a DC gain near one, so offsets at the
* bases do not move LOA.
XQA COLLECTOR BASE EMITTER VSS npn13G2 Nx=16   ; 0.27 mA per NX at rest, low RE for the loop gain
XQB SPILL HELD HELDEMITTER VSS npn13G2 Nx=16   ; matches QA
XQTA EMITTER MIRROR VSS VSS npn13G2 Nx=8       ; 4.3 mA, 8 times the reference
XQTB HELDEMITTER MIRROR VSS VSS npn13G2 Nx=8   ; matches QTA
XRE EMITTER HELDEMITTER VSS rppd w=4u l=1.27u  ; 100 ohm sets the DC gain
XCE EMITTER HELDEMITTER cap_cmim w=163u l=163u ; 40 pF, 6 ohm at 0.68 GHz
XRK COLLECTOR EMITTER VSS rppd w=1u l=7.47u    ; 2 kohm keeps the cascode on while QA is cut off
Xwire_emitter EMITTER VSS cparasitic c=10f
Xwire_heldemitter HELDEMITTER VSS cparasitic c=10f

* Load through cascodes and a mirror
* QB's current is mirrored into LOA, so LOA gets the whole tail as swing. The mirror
* gives 0.8 of QB's current, and the rest of QA's current sets LOA near VDD - 1.1 V in RL.
XM1 LOA CASCODE COLLECTOR VSS sg13_hv_nmos w=160u l=0.45u ng=16     ; takes the LOA swing
XM2 RETURN CASCODE SPILL VSS sg13_hv_nmos w=160u l=0.45u ng=16      ; holds QB below 1.6 V
XMPD RETURN RETURN VDD VDD sg13_hv_pmos w=250u l=0.45u ng=25        ; mirror input at 17 uA/um
XMPL LOA RETURN VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20           ; mirror output, 0.8 of QB
XRL VDD LOA VSS rppd w=2u l=7.45u              ; 1 kohm takes the rest of QA's current
Xwire_loa LOA VSS cparasitic c=30f             ; 150 um to the limiter

* Bias the tail
XRREF VDD REFERENCE VSS rppd w=1u l=15.2u      ; 4 kohm, 0.49 mA
XRS REFERENCE MIRROR VSS rppd w=1u l=3.25u     ; 910 ohm sets the base 0.45 V above a VBE, the tail's VCE
XQREF MIRROR MIRROR VSS VSS npn13G2 Nx=1 selft=1e-6  ; 0.4 mW

* Hold QB's base at the input's DC
XRHELD BASE HELD VSS rppd w=1u l=7.47u         ; 2 kohm
XCHELD HELD VSS cap_cmim w=81.6u l=81.6u       ; 10 pF grounds QB's base at the LO

* Clamp the base
* A follower from VDD catches the base going low, and a common-emitter npn whose base
* follows the input through CHIGH catches it going high. Both idle near 0.4 mA, which
* also sets part of the small-signal match, and take the input current beyond what the
* tail can steer.
XMLOW VDD LOWCLAMP BASE VSS sg13_hv_nmos w=200u l=0.45u ng=10  ; 10 mA at 0.5 V of overdrive
XMLOWREF LOWCLAMP LOWCLAMP REFERENCE VSS sg13_hv_nmos w=15u l=0.45u ng=1  ; 1/13 of the follower
XMPLOW LOWCLAMP SOURCEGATE VDD VDD sg13_hv_pmos w=0.7u l=0.45u ng=1  ; 13 uA
XCLOW LOWCLAMP VSS cap_cmim w=36.46u l=36.46u  ; 2 pF holds the follower's gate
XQHIGH BASE HIGHCLAMP VSS VSS npn13G2 Nx=4     ; 3 mA per NX at a +6 dBm peak
XCHIGH BASE HIGHCLAMP cap_cmim w=36.46u l=36.46u  ; 2 pF, ten times the clamp's base capacitance
XRHIGH HIGHREF HIGHCLAMP VSS rppd w=1u l=7.47u ; 2 kohm, low enough that the rectified base current moves it little
XMPHIGH HIGHREF SOURCEGATE VDD VDD sg13_hv_pmos w=5.25u l=0.45u ng=1  ; 0.1 mA
XQHIGHREF HIGHREF HIGHREF VSS VSS npn13G2 Nx=1 selft=1e-6            ; 1:4 with QHIGH, 0.08 mW

* Bias the cascode gate
XRP SOURCEGATE VSS VSS rppd w=1u l=42u         ; 11 kohm, 0.18 mA
XMP1 SOURCEGATE SOURCEGATE VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1  ; reference of the PMOS sources
XMP2 CASCODE SOURCEGATE VDD VDD sg13_hv_pmos w=10u l=0.45u ng=1  ; 0.18 mA into the replica
XMREP CASCODE CASCODE REPLICA VSS sg13_hv_nmos w=6u l=0.45u ng=1   ; cascode density
XQREP REPLICA REPLICA SHIFT VSS npn13G2 Nx=1 selft=1e-6            ; 0.18 mA, 0.14 mW
XRX SHIFT VSS VSS rppd w=1u l=17.14u           ; 4.5 kohm puts QA near 0.95 V of VCE
XCCAS CASCODE VSS cap_cmim w=44.67u l=44.67u   ; 3 pF holds the cascode gate

.ends lo_amp
