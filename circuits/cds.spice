* correlated double sampling

.subckt cds IN H VCLAMP CLAMP CLAMPB SAMPLE SAMPLEB VDD VSS

* Couple through Cc, eight 0.125 pF units
* The bottom plates sit on IN, where the amplifier drives their substrate
* capacitance and it costs no CDS gain.
XCC1 x IN cap_cmim w=9.075u l=9.075u
XCC2 x IN cap_cmim w=9.075u l=9.075u
XCC3 x IN cap_cmim w=9.075u l=9.075u
XCC4 x IN cap_cmim w=9.075u l=9.075u
XCC5 x IN cap_cmim w=9.075u l=9.075u
XCC6 x IN cap_cmim w=9.075u l=9.075u
XCC7 x IN cap_cmim w=9.075u l=9.075u
XCC8 x IN cap_cmim w=9.075u l=9.075u
* The switches, the buffer's input pair and the wiring put about 23 fF on x
* and H, which took 1.1% of the CDS gain. This unit adds the same to Cc, so
* that Cc = Cs + Cp and the gain is 0.5.
XCC9 x IN cap_cmim w=3.9u l=3.9u

* Clamp x to VCLAMP
XMCLN x CLAMP VCLAMP VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small for low charge injection
XMCLP x CLAMPB VCLAMP VDD sg13_hv_pmos w=1u l=0.4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS, 10.5 kOhm worst

* Sample x onto H
XMSAN x SAMPLE H VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small for low charge injection
XMSAP x SAMPLEB H VDD sg13_hv_pmos w=1u l=0.4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS, 10.5 kOhm worst

* Hold on Cs, eight 0.125 pF units
XCS1 H VSS cap_cmim w=9.075u l=9.075u
XCS2 H VSS cap_cmim w=9.075u l=9.075u
XCS3 H VSS cap_cmim w=9.075u l=9.075u
XCS4 H VSS cap_cmim w=9.075u l=9.075u
XCS5 H VSS cap_cmim w=9.075u l=9.075u
XCS6 H VSS cap_cmim w=9.075u l=9.075u
XCS7 H VSS cap_cmim w=9.075u l=9.075u
XCS8 H VSS cap_cmim w=9.075u l=9.075u

* Add wire loads
XWX x VSS cparasitic c=6f
XWH H VSS cparasitic c=6f

.ends cds
