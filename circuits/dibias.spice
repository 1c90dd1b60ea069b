* detector bias replica and gate line switch

.subckt dibias VDETREF VOFF IBDI ON ON_B VG VDD VSS

* replica of the injection transistor, 250 units in parallel
XMREP IBDI IBDI VDETREF VDD sg13_hv_pmos w=0.3u l=20u ng=1 m=250
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same W and L as MDI, so IBDI/250 sets the pixel current at which DET equals VDETREF

* line switch, replica gate onto VG
XMTN VG ON IBDI VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP VG ON_B IBDI VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* line off level
* VOFF is the gate line's level while the rows wait for readout. The column
* ties it to VDETREF, where the preset holds every detector node then, so
* MDI sits at zero gate drive. A higher level only adds gate-induced drain
* leakage into dark integration nodes (at VDD, 16 pA).
XMOFF VG ON VOFF VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire to the edge of the array
XWVG VG VSS cparasitic c=50f

.ends dibias
