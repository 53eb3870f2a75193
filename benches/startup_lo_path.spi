* Start-up test path with the LO amplifier and the limiter

* The amplifier drives the limiter as in the top level, with FBK on LOA. The
* chain's front loads each limiter output through its 0.6 pF coupling in
* series with the first stage's gates, about 0.1 pF.
.subckt startup_lo_path LO VDD VSS
Xamp LO LOA LOA VDD VSS lo_amp
Xlim LOA LIMP LIMN VDD VSS limiter
Cchainp LIMP VSS 0.1p
Cchainn LIMN VSS 0.1p
.ends startup_lo_path
