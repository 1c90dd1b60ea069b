* a finger with a parameter that has no value
.subckt pair A G B VSS
X1 A G B VSS sg13_hv_nmos ad=1.5p pd=8u as=1.9p ps=10u w=8u l=3u pre_layout
X2 B G A VSS sg13_hv_nmos ad=1.9p pd=10u as=1.5p ps=8u w=8u l=3u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=1.5p pd=8u as=1.9p ps=10u w=8u l=3u pre_layout
X4 A G B VSS sg13_hv_nmos ad=2.7p pd=16u as=1.9p ps=10u w=8u l=3u pre_layout
Cw0 A B 1.5e-15
.ends pair
