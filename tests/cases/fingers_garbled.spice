* garbled
.subckt pair A B G VSS
X0 A G B VSS sg13_hv_nmos w=10u l=0.45u
X1 A G B sg13_hv_nmos w=10u l=0.45u
.ends
