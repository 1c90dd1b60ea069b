* column select onto the output line

.subckt colsel SEL IN LINE VDDD VDD VSS

* select to VDD level
XLS SEL sel_hv sel_hv_b VDDD VDD VSS lvlshift

* transmission gate
XMN IN sel_hv LINE VSS sg13_hv_nmos w=5u l=0.45u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* passes the low half of the span, 1.1 kohm at worst with XMP
XMP IN sel_hv_b LINE VDD sg13_hv_pmos w=10u l=0.4u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
* twice the NMOS width for the high half

* wire loads
XWIN IN VSS cparasitic c=5f
XWLINE LINE VSS cparasitic c=3f

.ends colsel
