* pair, extracted by Magic
.subckt pair A B G1 G2 VSS
X0 A G1 B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 B G1 A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 A G1 B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 A G2 B VSS sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=4u l=0.45u pre_layout=0
X4 A G2 B VSS sg13_hv_nmos ad=2p pd=12u as=2p ps=12u
+ w=8u l=0.45u ng=2 pre_layout=0
X5 A G1 B VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=6u l=0.45u pre_layout=0
X6 G1 A VSS rppd l=12.96u w=0.5u b=0
Cw0 A B 4.5e-15
Cw1 A VSS 2.25e-14
.ends
