* LO input amplifier

.subckt lo_amp LO LOA FBK VDD VSS

* input coupling and match
* R1 and R2 are 40 and 220 ohm, not 50 and 200, because the finite loop gain leaves about
* 12 ohm at the base; this keeps the input near 50 ohm and the gain near 4.
XCIN LO IN cap_cmim w=129u l=129u              ; 25 pF, 9 ohm at 0.68 GHz
XR1 IN BASE VSS rppd w=10u l=1.12u             ; 36 ohm, 10 um for the +6 dBm current
Xwire_lo LO VSS cparasitic c=60f               ; 300 um from the pad
Xwire_base BASE VSS cparasitic c=15f

* gain stage
XQ1A COL BASE VSS VSS npn13G2 Nx=10                    ; two halves of 3.2 mA, low RE for loop gain, self-heated
XQ1B COL BASE VSS VSS npn13G2 Nx=10
XM1 LOA CASG COL VSS sg13_hv_nmos w=160u l=0.45u ng=16  ; cascode takes the swing, 0.45 V overdrive
XRL VDD LOA VSS rppd w=20u l=16.66u            ; 220 ohm puts LOA near the middle of its clipped swing
Xwire_loa LOA VSS cparasitic c=30f             ; 150 um to the limiter

* feedback
XR2 FBK FB VSS rppd w=6u l=4.81u               ; 220 ohm
XCFB FB BASE cap_cmim w=81.6u l=81.6u          ; 10 pF DC block
XCF FBK FB cap_cmim w=8.11u l=8.11u            ; 100 fF lead across R2 for phase margin

* base bias mirror
XRREF VDD REF VSS rppd w=1u l=14.42u           ; 3.8 kohm, 0.64 mA reference
XQREF REF REFB VSS VSS npn13G2 Nx=2                    ; 1:10 with Q1, self-heated at 0.5 mW
XRBR REF REFB VSS rppd w=1u l=76.7u            ; 20 kohm cancels the base-current drop in RB
XRB REF BASE VSS rppd w=1u l=7.47u             ; 2 kohm keeps the mirror off the input

* cascode gate at VGS + VBE
* The replica runs at two thirds of the cascode density, so Q1 rests just below VCE = VBE
* and stays below 1.6 V when a +6 dBm LO cuts it off.
XRC VDD CASG VSS rppd w=1u l=24.88u            ; 6.5 kohm, 0.2 mA
XMREP CASG CASG REP VSS sg13_hv_nmos w=7.5u l=0.45u ng=1  ; 1/21 of the cascode at 1/32 of its current
XQREP REP REP VSS VSS npn13G2 Nx=1 selft=1e-6          ; 0.2 mA, 0.17 mW
XCCAS CASG VSS cap_cmim w=44.67u l=44.67u      ; 3 pF holds the cascode gate

.ends lo_amp
