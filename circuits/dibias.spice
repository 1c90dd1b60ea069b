* detector bias replica and gate line switch

.subckt dibias VDETREF IBDI ON ON_B VG VDD VSS

* replica of the injection transistor, 250 units in parallel
XMREP IBDI IBDI VDETREF VDD sg13_hv_pmos w=2u l=3u ng=1 m=250
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same W and L as MDI, so IBDI/250 sets the pixel current at which DET equals VDETREF

* line switch, replica gate onto VG
XMTN VG ON IBDI VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP VG ON_B IBDI VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* line off level, VDD holds every MDI off
XMOFF VG ON VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate line wire and its 512 MDI gates
XWVG VG VSS cparasitic c=1p

.ends dibias
