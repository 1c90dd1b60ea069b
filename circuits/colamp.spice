* column charge amplifier

.subckt colamp COL FB OUT VCON RST RSTB IBCOL VDD VSS

* Mirror the bias reference
* The reference is cascoded so that it sees the sinks' drain voltage, because
* near 0.15 V the hv devices are close to triode and the ratio follows Vds.
XMB0 ref IBCOL VSS VSS sg13_hv_nmos w=64u l=3u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 2 uA reference, a quarter of each sink
XMBC0 IBCOL bcn ref VSS sg13_hv_nmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u $ cascodes the reference like the sinks

* Derive the half-microamp branches
* The NMOS cascode bias takes its current from the PMOS stack rather than from
* bp, because bp itself needs bcn and the loop would have a zero-current state.
XMB1 ref1 IBCOL VSS VSS sg13_hv_nmos w=16u l=3u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.5 uA into the PMOS diode
XMBC1 bp bcn ref1 VSS sg13_hv_nmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u $ cascoded like XMB0
XMB2 bp bp VDD VDD sg13_hv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS diode, 0.5 uA
XMB3 bcp IBCOL VSS VSS sg13_hv_nmos w=16u l=3u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.5 uA for the PMOS cascode bias
XMB4 bcn bcp VDD VDD sg13_hv_pmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.5 uA for the NMOS cascode bias

* Bias the cascode gates with self-cascode stacks
XMCN1 bcn bcn cn VSS sg13_hv_nmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u $ self-cascode top, sets the NMOS cascode gate
XMCN2 cn bcn VSS VSS sg13_hv_nmos w=2.5u l=4u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u $ long bottom device gives the sinks 0.16 V
XMCP1 bcp bcp cp VDD sg13_hv_pmos w=32u l=1u ng=4
+ as=8.48p ad=6.08p ps=50.12u pd=33.52u $ self-cascode top, sets the PMOS cascode gate
XMCP2 cp bcp VDD VDD sg13_hv_pmos w=6u l=4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ long bottom device gives the sources their Vdsat

* Steer the tail current
XMT tail bp VDD VDD sg13_hv_pmos w=48u l=2u ng=24
+ as=9.72p ad=9.12p ps=61.72u pd=57.12u $ 12 uA tail, 24 times XMB2
XM1 fold_out FB tail tail sg13_hv_pmos w=144u l=0.6u ng=12
+ as=30.96p ad=27.36p ps=173.16u pd=148.56u $ 6 uA, weak inversion for gm and low noise
XM2 fold_ref VCON tail tail sg13_hv_pmos w=144u l=0.6u ng=12
+ as=30.96p ad=27.36p ps=173.16u pd=148.56u $ matches XM1

* Fold into the cascodes
XMN3 fold_ref IBCOL VSS VSS sg13_hv_nmos w=256u l=3u ng=32
+ as=51.04p ad=48.64p ps=284.76u pd=268.16u $ 8 uA sink, wide and long for low gm and Vdsat
XMN4 fold_out IBCOL VSS VSS sg13_hv_nmos w=256u l=3u ng=32
+ as=51.04p ad=48.64p ps=284.76u pd=268.16u $ matches XMN3
XMN5 mir bcn fold_ref VSS sg13_hv_nmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u $ NMOS cascode, L=2u for gain near 0.16 V
XMN6 OUT bcn fold_out VSS sg13_hv_nmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u $ matches XMN5

* Mirror onto the output
XMP7 pa mir VDD VDD sg13_hv_pmos w=20u l=1u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 2 uA source, L=1u keeps the mirror pole high
XMP8 pb mir VDD VDD sg13_hv_pmos w=20u l=1u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matches XMP7
XMP9 mir bcp pa VDD sg13_hv_pmos w=128u l=1u ng=16
+ as=26.72p ad=24.32p ps=150.68u pd=134.08u $ wide-swing PMOS cascode
XMP10 OUT bcp pb VDD sg13_hv_pmos w=128u l=1u ng=16
+ as=26.72p ad=24.32p ps=150.68u pd=134.08u $ matches XMP9

* Feed back through Ca, four units in the pixel's 8.4u x 9.64u unit
* The bottom plates sit on OUT, so their substrate capacitance is driven and
* stays off the summing node.
XCA1 COL OUT cap_cmim w=8.4u l=9.64u
XCA2 COL OUT cap_cmim w=8.4u l=9.64u
XCA3 COL OUT cap_cmim w=8.4u l=9.64u
XCA4 COL OUT cap_cmim w=8.4u l=9.64u

* Reset across Ca
XMRN COL RST OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset switch, 5.4 kOhm worst with XMRP
XMRP COL RSTB OUT VDD sg13_hv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XMRN for a flat on-resistance

.ends colamp
