* detector bias replica, hold level and gate line switch

.subckt dibias VDETREF VOFF IBDI IBHOLD ON ON_B HOLD HOLD_B VG VDD VSS hold_length=195u

* replica of the injection transistor, 250 series pairs
* Each pair is built as MDI, so IBDI/250 sets the pixel current at which DET
* equals VDETREF.
XMREPS rep_mid IBDI VDETREF VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=250
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMREPD IBDI IBDI rep_mid VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=250
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold level, a second replica lifted by a resistor from its gate to its drain
* The level sits at the replica gate plus IBHOLD times the resistor, less the
* density step of 10 nA a pair against MDI's 0.4 nA, 0.47 to 0.63 V above
* the gate at 85 C over the rppd corners. The well is VDD, so the level
* follows MDI's threshold with the supply. With the gate line there, MDI's
* channel stays shut while its gate-induced drain leakage into a dark node
* falls with the gate-to-drain voltage. Below an offset of about 0.4 V the
* channel opens at ff, 85 C. The offset follows IBHOLD times the rppd
* corner (10%), so IBHOLD should come from a reference of a voltage over
* rppd.
XMHOLDS hold_mid IBHOLD VDETREF VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=100
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHOLDD hold_level IBHOLD hold_mid VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=100
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* eight segments of about 0.1 Mohm
XRHOLD1 hold_level hold_r1 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD2 hold_r1 hold_r2 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD3 hold_r2 hold_r3 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD4 hold_r3 hold_r4 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD5 hold_r4 hold_r5 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD6 hold_r5 hold_r6 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD7 hold_r6 hold_r7 VSS rppd w=0.5u l={hold_length} b=0
XRHOLD8 hold_r7 IBHOLD VSS rppd w=0.5u l={hold_length} b=0

* line switch, replica gate onto VG in reset and integration
XMTN VG ON IBDI VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTP VG ON_B IBDI VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* line off level, VOFF unless the line is on or held
* The column ties VOFF to VDETREF. The line returns there first at the end
* of integration, in idle and at power-up, because the hold source can only
* pull it down.
XMOFF VG ON off_mid VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOFFH off_mid HOLD VOFF VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold switch, the level onto VG in readout
XMHOLD VG HOLD_B hold_level VDD sg13_hv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire to the edge of the array
XWVG VG VSS cparasitic c=50f
XWHOLD hold_level VSS cparasitic c=20f

.ends dibias
