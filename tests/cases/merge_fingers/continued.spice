* a finger whose parameters go on over two lines
.subckt pair A G B VSS
X1 A G B VSS sg13_hv_nmos ad=1.5p pd=8u
+ as=1.9p ps=10u w=8u l=3u
.ends pair
