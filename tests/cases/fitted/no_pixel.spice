* pixel, extracted by Magic
.subckt pixel_other DET VG INJ RST SEL PRE_B VRST VDETREF COL VDD VSS
X0 VDETREF PRE_B DET VDD sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X1 intg RST VRST VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.8u pre_layout=0
X2 DET VG mdi_mid VDD sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
X7 mdi_mid VG intg VDD sg13_hv_pmos ad=0.102p pd=1.28u
+ as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
Cw7 COL VG 1.2686e-16
.ends
.subckt dibias VDETREF VOFF IBDI IBHOLD ON ON_B HOLD HOLD_B VG VDD VSS
XMHOLD VG HOLD_B hold_level VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout=0
XMTP VG ON_B IBDI VDD sg13_hv_pmos w=4u l=0.4u ng=1
.ends dibias
