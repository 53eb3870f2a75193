* LO limiter

.subckt limiter LOA LIMP LIMN VDD VSS

* capacitive divider from LOA
XCTOP LOA INP cap_cmim w=16.6u l=16.6u         ; 420 fF
XCBOT INP VSS cap_cmim w=14.09u l=14.09u       ; 300 fF, 1.8:1 from LOA with the base
XRINP VCMI INP VSS rppd w=0.5u l=19.19u        ; 10 kohm bias
XRINN VCMI INN VSS rppd w=0.5u l=19.19u        ; 10 kohm, equal base-current drop
XCINN INN VSS cap_cmim w=36.46u l=36.46u       ; 2 pF holds the idle input
Xwire_inp INP VSS cparasitic c=10f

* Every device that dissipates near 1 mW or more keeps its self-heating.
* cascoded pair
XQ1 C1 INP TAIL VSS npn13G2 Nx=2                       ; 1.2 mA at balance
XQ2 C2 INN TAIL VSS npn13G2 Nx=2
XQ3 OUTN CASB C1 VSS npn13G2 Nx=2                      ; cascode keeps the pair VCE near 1 V
XQ4 OUTP CASB C2 VSS npn13G2 Nx=2
XRC1 VDD OUTN VSS rppd w=4u l=4.2u             ; 290 ohm, 0.7 V swing, the most the followers take below 1.6 V VCE
XRC2 VDD OUTP VSS rppd w=4u l=4.2u
XQT TAIL REF VSS VSS npn13G2 Nx=8                      ; 2.4 mA tail, 8 times the reference
Xwire_outp OUTP VSS cparasitic c=10f
Xwire_outn OUTN VSS cparasitic c=10f

* emitter followers
XRF1 VDD FC1 VSS rppd w=4u l=3.89u             ; 270 ohm, 0.4 V off the follower VCE
XRF2 VDD FC2 VSS rppd w=4u l=3.89u
XCF1 FC1 VSS cap_cmim w=36.46u l=36.46u        ; 2 pF holds the drop when the follower current dips
XCF2 FC2 VSS cap_cmim w=36.46u l=36.46u
XQF1 FC1 OUTP LIMP VSS npn13G2 Nx=2                    ; 1.5 mA
XQF2 FC2 OUTN LIMN VSS npn13G2 Nx=2
XRE1 LIMP VSS VSS rppd w=2u l=10.53u           ; 1.4 kohm, an npn sink would see 2 V VCE
XRE2 LIMN VSS VSS rppd w=2u l=10.53u
Xwire_limp LIMP VSS cparasitic c=40f           ; 200 um to the chain
Xwire_limn LIMN VSS cparasitic c=40f

* reference: cascode base and input common mode follow VDD
XRA VDD CASB VSS rppd w=1u l=6.19u             ; 1.67 kohm, 0.5 V below VDD
XRB CASB VCMI VSS rppd w=1u l=12.61u           ; 3.33 kohm, pair VCE 1 V
XRR VCMI REF VSS rppd w=1u l=11.72u            ; 3.1 kohm
XQR REF REF VSS VSS npn13G2 Nx=1 selft=1e-6            ; 0.3 mA, 0.25 mW
XCCASB CASB VSS cap_cmim w=25.77u l=25.77u     ; 1 pF
XCVCMI VCMI VSS cap_cmim w=25.77u l=25.77u     ; 1 pF

.ends limiter
