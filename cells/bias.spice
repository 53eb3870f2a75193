* Bias generator

.subckt bias VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK SERVO SHUNT CASCO FCASCO

* PTAT core
XMP1 PG PG VDD VDD sg13_hv_pmos w=20u l=2u ; unit source of 20 uA, long for output resistance
XMP2 NB PG VDD VDD sg13_hv_pmos w=20u l=2u
XMN1 PG NB CA VSS sg13_hv_nmos w=10u l=2u ; holds both collectors near one VBE
XMN2 NB NB CB VSS sg13_hv_nmos w=10u l=2u
XQ2 CB CB VSS VSS npn13G2 Nx=1 selft=1e-6
XQ1A CA CB EA VSS npn13G2 Nx=1 selft=1e-6 ; eight units against one
XQ1B CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1C CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1D CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1E CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1F CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1G CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XQ1H CA CB EA VSS npn13G2 Nx=1 selft=1e-6
XR1 EA VSS VSS rppd w=2u l=21u ; 2.75 kohm sets 20 uA at 27 C

* start-up
XMS4 SD SD VDD VDD sg13_hv_pmos w=0.5u l=1u ; drops a VT so the weak device below keeps |VGS| under 3.3 V
XMS3 SU VSS SD VDD sg13_hv_pmos w=0.5u l=10u ; a few uA of pull-up
XMS5 SN PG VDD VDD sg13_hv_pmos w=2u l=2u ; a tenth of the core current, none while the core is off
XMS6 SN SN VSS VSS sg13_hv_nmos w=1u l=1u
XMS2 SU SN VSS VSS sg13_hv_nmos w=4u l=1u ; releases only on the core's own mirrored current
XMS1 PG SU VSS VSS sg13_hv_nmos w=2u l=1u ; pulls the PMOS gates down until the core runs

* unit current sinks from the VCM reference
XMVI VD GCM VR VSS sg13_hv_nmos w=30u l=1u ; the VCM replica's density, so VR sits on the 1.26 V reference
XRV VR VSS VSS rppd w=2u l=48u ; 200 uA from the reference
XMPV VD VD VDD VDD sg13_hv_pmos w=200u l=2u ng=10
XMPN VSINK VD VDD VDD sg13_hv_pmos w=200u l=2u ng=10
XMNN VSINK VSINK VSS VSS sg13_hv_nmos w=20u l=1u ; 10 uA per um in one 20 um finger, as every sink finger
Xdec_sink VSINK VSS cap_cmim w=40u l=40u
Xdec_vd VD VDD cap_cmim w=40u l=40u

* tail reference
XMPT VTAIL VD VDD VDD sg13_hv_pmos w=80u l=2u ng=4 ; 80 uA from the VCM reference, so the tail keeps 13 mA at slow_cold, not the core's 11
XMNT VTAIL VTAIL VSS VSS sg13_hv_nmos w=20u l=1u ; one tail finger at the tail's 4 uA/um
Xdec_tail VTAIL VSS cap_cmim w=40u l=40u

* common-mode voltage
XMPC GCM PG VDD VDD sg13_hv_pmos w=140u l=2u ng=7 ; 0.14 mA, the pair's current per NX
XMCD GCM GCM CMX VSS sg13_hv_nmos w=20u l=1u ; follower replica at a third of its current
XRCM CMX CMD VSS rppd w=2u l=25u ; 0.45 V of PTAT headroom for the tail
XQCM CMD CMD VSS VSS npn13G2 Nx=1 selft=1e-6 ; the pair's density
XMCF VDD GCM VCM VSS sg13_hv_nmos w=50u l=1u ng=2 ; sources the base currents through the balun
XMCS VCM VSINK VSS VSS sg13_hv_nmos w=50u l=1u ng=2 ; 0.5 mA, sinks the replica switch and Rf offsets
Xdec_cm VCM VSS cap_cmim w=160u l=160u ; 38 pF against LO feedthrough at the centre tap

* pair cascode base reference, one VBE and 0.1 V above VCM
* The cascode emitter sits near VCM, so the pair keeps a VBE of VCE and the
* cascode the rest. A higher base keeps an idle cascode's emitter up at the
* overload, where its collector rises to the clamp.
XMPA CR VD VDD VDD sg13_hv_pmos w=80u l=2u ng=4 ; 80 uA
XRA CR CR2 VSS rppd w=2u l=9.3u ; 1.25 kohm, 0.1 V
XQA CR2 CR2 VCM VSS npn13G2 Nx=8 selft=1e-6 ; 10 uA per NX against the cascodes' 400

* pair cascode base buffer
* A PMOS output sources whatever a saturated cascode draws through its base, so
* the line cannot be dragged down. The loop is broken at CASCO for bias_loop.
XMAT AT VSINK VSS VSS sg13_hv_nmos w=4u l=1u ; 40 uA
XMAA AO CR AT VSS sg13_hv_nmos w=10u l=1u
XMAB AM VCASC AT VSS sg13_hv_nmos w=10u l=1u
XMAC AM AM VDD VDD sg13_hv_pmos w=10u l=1u
XMAD AO AM VDD VDD sg13_hv_pmos w=10u l=1u
XMAO CASCO AO VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; sources several mA at the overload
XMAS CASCO VSINK VSS VSS sg13_hv_nmos w=20u l=1u ; 0.2 mA standing load
XCA CASCO AO cap_cmim w=52u l=52u ; 4 pF Miller capacitor against the 10 pF line
Xdec_casc VCASC VSS cap_cmim w=80u l=80u

* replica cascode base, one VBE above the reference
XMPB RCB PG VDD VDD sg13_hv_pmos w=20u l=2u
XQB1 RCB RCB RB1 VSS npn13G2 Nx=1 selft=1e-6
XRB RB1 RB2 VSS rppd w=1u l=105u ; 0.55 V of PTAT over two VBE
XQB2 RB2 RB2 VSS VSS npn13G2 Nx=1 selft=1e-6

* follower cascode base reference, VCM plus 1.4 VBE plus 0.52 V
* The VBE part makes it fall with temperature, so the follower and its
* cascode share 3.6 V at 90 C and the follower keeps its VCE at 3.0 V and
* -40 C. Two whole VBE fell too far: at 3.6 V and -40 C the follower took
* 1.615 V at the absolute maximum input while its cascode had 1.42 V.
XMPF FREF VD VDD VDD sg13_hv_pmos w=20u l=2u ; 20 uA, drops out to VDD at low supply
XRF FREF FC1 VSS rppd w=1u l=100u ; 26 kohm
XQF1 FC1 FCB VCM VSS npn13G2 Nx=1 selft=1e-6 ; VBE multiplier, 10 uA
XRFM FC1 FCB VSS rhigh w=1u l=22u ; 30 kohm over 75 kohm sets 1.4 VBE, one material keeps the ratio
XRFN FCB VCM VSS rhigh w=1u l=55u

* follower cascode base buffer
* The divider gives a gain of 1.05, so the output sits within 0.05 V of VDD
* at 3.0 V and -40 C and reaches the rail once the reference drops out below
* it. The loop is broken at FCASCO.
XMFT FT VSINK VSS VSS sg13_hv_nmos w=4u l=1u ; 40 uA
XMFA FO FREF FT VSS sg13_hv_nmos w=10u l=1u
XMFB FM FFB FT VSS sg13_hv_nmos w=10u l=1u
XMFC FM FM VDD VDD sg13_hv_pmos w=10u l=1u
XMFD FO FM VDD VDD sg13_hv_pmos w=10u l=1u
XMFO FCASCO FO VDD VDD sg13_hv_pmos w=160u l=0.5u ng=16 ; within 10 mV of VDD in dropout
XRFA VFCASC FFB VSS rppd w=1u l=5.2u ; 1.42 kohm
XRFB FFB VSS VSS rppd w=1u l=110u ; 28.6 kohm
XCF FCASCO FO cap_cmim w=52u l=52u ; 4 pF Miller capacitor
Xdec_fcasc VFCASC VSS cap_cmim w=80u l=80u

* replica half TIA at one twentieth
XQRP RX CMX RE VSS npn13G2 Nx=3 selft=1e-6 ; the pair's 0.13 mA per NX, 0.3 mW
XQRC RC RCB RX VSS npn13G2 Nx=1 selft=1e-6 ; biased from the reference, so a VCM pushed up by Rf cannot saturate it
XMRT RE VTAIL VSS VSS sg13_hv_nmos w=100u l=1u ng=5 ; a fortieth of the tail, one side at a twentieth
XRR VDD RC VSS rppd w=1u l=164u ; twenty collector loads
XMRB RC VBLEED VDD VDD sg13_hv_pmos w=120u l=1u ng=4 ; four bleeder fingers
XQRF RF RC RO VSS npn13G2 Nx=1 selft=1e-6
XQRG VDD RG RF VSS npn13G2 Nx=1 selft=1e-6
XRRG VFCASC RG VSS rppd w=1u l=190u ; 50 kohm lets the diodes take the cascode base down
XQRD1 RG RG RD VSS npn13G2 Nx=1 selft=1e-6 ; hold the cascode base within two VBE of the replica collector
XQRD2 RD RD RC VSS npn13G2 Nx=1 selft=1e-6
XMRS RO VSINK VSS VSS sg13_hv_nmos w=37u l=1u ; a twentieth of a follower sink

* bleeder servo
XMSA SA RO ST VSS sg13_hv_nmos w=10u l=1u
XMSB SERVO CMX ST VSS sg13_hv_nmos w=10u l=1u ; the unbuffered reference, so current into VCM cannot move the target
XMSC SA SA VDD VDD sg13_hv_pmos w=10u l=1u
XMSD SERVO SA VDD VDD sg13_hv_pmos w=10u l=1u
XMST ST VSINK VSS VSS sg13_hv_nmos w=4u l=1u ; 40 uA
XMSE SERVO CMX RO VSS sg13_hv_nmos w=40u l=1u ; pulls the bleeders on while the replica sits a VT below its target
Xdec_bleed VBLEED VDD cap_cmim w=80u l=80u ; tied to VDD so the bleeders start off

* quad gate bias
XMPG VG0 PG VDD VDD sg13_hv_pmos w=20u l=2u
XRG VG0 GX VSS rppd w=1u l=57u ; 0.3 V of overdrive
XMG GX GX VCM VSS sg13_hv_nmos w=90u l=0.45u ng=6 ; replica switch at 0.1 uA W/L, source at VCM
Xdec_g0 VG0 VSS cap_cmim w=80u l=80u

* LO chain rail reference, riding on VSSL
XMPR RREF PG VDD VDD sg13_hv_pmos w=20u l=2u
XRRF RREF RRX VSS rppd w=1u l=57u ; PTAT part that sets the reference at its zero-TC point, 1.045 V
XQRR RRX RRX VSSL VSS npn13G2 Nx=1 selft=1e-6
XRDA VDD TAP VSS rhigh w=2u l=58u ; taps 0.34 of the span, 3.035 V at typical
XRDB TAP VSSL VSS rhigh w=2u l=30.6u

* rail error amplifier
XMLT RT PG VDD VDD sg13_hv_pmos w=40u l=2u ng=2 ; 40 uA
XMLA RA RREF RT RT sg13_hv_pmos w=20u l=1u
XMLB REG TAP RT RT sg13_hv_pmos w=20u l=1u
XMLC RA RA VSS VSS sg13_hv_nmos w=4u l=2u
XMLD REG RA VSS VSS sg13_hv_nmos w=4u l=2u
XMLU REG PG VDD VDD sg13_hv_pmos w=0.5u l=2u ; 0.5 uA lifts the gate when VSSL starts at VDD and the pair is cut off
XCM REG VSSL cap_cmim w=60u l=60u ; Miller capacitor splits the gate and rail poles

* rail shunt
XMSH SHUNT REG VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=100 ; 1 ohm at 3.0 V, carries the chain
Xdec_ssl1 VSSL VSS cap_cmim w=300u l=300u ; 135 pF
Xdec_ssl2 VSSL VSS cap_cmim w=300u l=300u
Xdec_ssl3 VSSL VDD cap_cmim w=300u l=300u

* rail catch
* A fast loop beside the slow one. A common-gate sense on VSSL drives the base
* of an npn source from VDD into the rail, which catches VSSL within about
* 2 ns when the chain's current falls faster than the shunt follows. A slow
* loop through a monitor npn trims the sense gate, so the source stands at
* 0.3 mA whatever the offsets of the sense and its mirrors.
XMQS SENSE SENSEGATE VSSL VSS sg13_hv_nmos w=50u l=0.5u ; near weak inversion, for the most current per mV of sag
XMQP SENSE SENSE VDD VDD sg13_hv_pmos w=5u l=0.5u
XMQM PUSHMIRROR SENSE VDD VDD sg13_hv_pmos w=20u l=0.5u ; four times the sense current into the base node
XMQO PUSHBASE VSSL PUSHMIRROR VDD sg13_hv_pmos w=40u l=0.5u ; cascode on the rail keeps the mirror's drain up while the sense is off
XMQN PUSHBASE VSINK VSS VSS sg13_hv_nmos w=24u l=1u ; 240 uA taken off, so only the excess reaches the base
XQQK PUSHBASE VSSL VSSL VSS npn13G2 Nx=4 selft=1e-6 ; base-collector diode holds the source's reverse VBE while the rail starts at VDD
XRQB PUSHBASE PUSHREF VSS rppd w=1u l=4u ; 1.1 kohm damps the base node, which the npn's current gain alone left ringing
XQQR PUSHREF PUSHREF VSSL VSS npn13G2 Nx=1 selft=1e-6 ; a few uA
XQQP1 PUSHCOL PUSHBASE SHUNT VSS npn13G2 Nx=10 selft=1e-6 ; 30 NX carry the 30 mA step at 1 mA per NX
XQQP2 PUSHCOL PUSHBASE SHUNT VSS npn13G2 Nx=10 selft=1e-6
XQQP3 PUSHCOL PUSHBASE SHUNT VSS npn13G2 Nx=10 selft=1e-6
XMQC VDD PUSHCASC PUSHCOL VSS sg13_hv_nmos w=1000u l=0.45u ng=50 ; holds the source's VCE near 1 V, 30 mA at 1 V of VGS
XMQG PUSHCASC PG VDD VDD sg13_hv_pmos w=5u l=2u ; 5 uA
XMQD PUSHCASC PUSHCASC PUSHCASCLOW VSS sg13_hv_nmos w=2u l=2u ; long, so the cascode gate stands above the cascode's VGS
XQQD PUSHCASCLOW PUSHCASCLOW VSSL VSS npn13G2 Nx=1 selft=1e-6
XCQH PUSHCASC VSSL cap_cmim w=60u l=60u ; 5 pF holds the cascode gate while its source falls 0.4 V
XQQM MONITORCOL PUSHBASE VSSL VSS npn13G2 Nx=1 selft=1e-6 ; a thirtieth of the source
XMQK MONITOR PUSHCASC MONITORCOL VSS sg13_hv_nmos w=10u l=0.45u
XMQT MONITOR PG VDD VDD sg13_hv_pmos w=10u l=2u ; 10 uA against the monitor sets the standing 0.3 mA
XMQI SENSEREF PG VDD VDD sg13_hv_pmos w=60u l=2u
XMQR SENSEREF SENSEREF VSSL VSS sg13_hv_nmos w=50u l=0.5u ; replica of the sense, anchors the trim
XRQM MONITOR SENSEREF VSS rppd w=1u l=37u ; 10 kohm sets a trim gain near 70, finite so the operating point converges
XRQF MONITOR SENSEGATE VSS rhigh w=0.5u l=700u ; 1.8 Mohm and 2 pF, slow against an LO gap
XCQF SENSEGATE VSS cap_cmim w=36u l=36u

* wire loads
Xwire_vcm VCM VSS cparasitic c=60f ; 300 um to the balun centre tap
Xwire_vg0 VG0 VSS cparasitic c=40f
Xwire_tail VTAIL VSS cparasitic c=40f
Xwire_sink VSINK VSS cparasitic c=40f
Xwire_casc VCASC VSS cparasitic c=40f
Xwire_fcasc VFCASC VSS cparasitic c=40f
Xwire_casco CASCO VSS cparasitic c=10f
Xwire_fcasco FCASCO VSS cparasitic c=10f
Xwire_bleed VBLEED VSS cparasitic c=40f
Xwire_vssl VSSL VSS cparasitic c=100f ; 500 um rail to the LO chain
.ends bias
