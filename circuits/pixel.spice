* direct-injection pixel

.subckt pixel DET VG INJ RST SEL PRE_B VRST VDETREF COL VDD VSS

* injection transistor, common gate, as two devices in series
* Each half stays inside the hv PMOS card's fitted range (L 0.4 to 10 um).
* The pair keeps the 6 um2 of gate that holds sigma(Vt) near 1.8 mV, and W
* stays 0.3 um because gate-induced drain leakage and the drain junction
* grow with W while the last row waits for readout.
XMDIS mdi_mid VG DET VDD sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDID intg VG mdi_mid VDD sg13_hv_pmos w=0.3u l=10u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integration node reset
XMRST intg RST VRST VSS sg13_hv_nmos w=0.5u l=0.8u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long L against leakage into Cint at 85 C

* row select onto the column bus
XMSEL intg SEL COL VSS sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 10 kOhm at VCON, so the 0.5 pF transfer takes a few ns

* detector preset
XMPRE DET PRE_B VDETREF VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small, because its drain sits on the detector node

* Cint, four units of about 0.121 pF
* The unit is drawn 8.4u x 9.64u, so that three columns fit the 30 um pitch.
* Its area is 1.7% under a 0.125 pF unit, because each unit brings about 2 fF
* of plate fringe in the extracted layout. Ca is built from the same unit, so
* Ca with its fringe, and Cint with the integration node's wiring, both come
* to about 0.5 pF.
XCI1 intg VSS cap_cmim w=8.4u l=9.64u
XCI2 intg VSS cap_cmim w=8.4u l=9.64u
XCI3 intg VSS cap_cmim w=8.4u l=9.64u
XCI4 intg VSS cap_cmim w=8.4u l=9.64u

* Cinj, two units, top plate on the detector node
XCJ1 DET INJ cap_cmim w=8.4u l=9.64u
XCJ2 DET INJ cap_cmim w=8.4u l=9.64u

.ends pixel
