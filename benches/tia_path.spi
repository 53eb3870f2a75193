* TIA test path with the held quad and the bias block

.subckt tia_path RFP RFN GATEON IFP IFN FBP FBN VDD VSS VCM VSSL
Xquad RFP RFN SUMP SUMN VSS VSS GATEON VCM VSS quad
Xtia SUMP SUMN IFP IFN FBP FBN VDD VSS VTAIL VCASC VBLEED VFCASC VSINK tia
Xbias VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK VBLEED VSSL VCASC VFCASC bias
.ends tia_path
