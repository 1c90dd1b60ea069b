* detector bias replica and gate line switch

.subckt dibias VDETREF IBDI ON ON_B VG VDD VSS

* replica of the injection transistor, 250 units in parallel
XMREP IBDI IBDI VDETREF VDD sg13_hv_pmos w=0.5u l=12u ng=1 m=250
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same W and L as MDI, so IBDI/250 sets the pixel current at which DET equals VDETREF

* line switch, replica gate onto VG
XMTN VG ON IBDI VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP VG ON_B IBDI VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* line off level
* VDETREF rather than VDD holds every MDI off, because a detector node can
* only float up to its diode's forward voltage above DETCOM. At VDD the
* 3.4 V across MDI's gate and drain drew 16 pA of gate-induced drain
* leakage into dark integration nodes during readout.
XMOFF VG ON VDETREF VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire to the edge of the array
XWVG VG VSS cparasitic c=50f

.ends dibias
