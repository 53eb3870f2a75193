* Start-up test path with the bias block, the TIA and the quad

* The quad's gates rest on VG0 and its RF pins on VCM, as when the LO and the
* RF are still absent.
.subckt startup_path VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK IFP IFN
Xbias VDD VSS VCM VG0 VSSL VTAIL VCASC VBLEED VFCASC VSINK VBLEED VSSL VCASC VFCASC bias
Xtia SUMP SUMN IFP IFN IFP IFN VDD VSS VTAIL VCASC VBLEED VFCASC VSINK tia
Xquad VCM VCM SUMP SUMN VSS VSS VG0 VG0 VSS quad
.ends startup_path
