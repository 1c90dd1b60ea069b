* column charge amplifier

.subckt colamp COL FB OUT VCON RST RSTB IBCOL VDD VSS

* Mirror the bias reference
* The reference is cascoded so that it sees the sinks' drain voltage, because
* near 0.15 V the hv devices are close to triode and the ratio follows Vds.
XMB0 ref IBCOL VSS VSS sg13_hv_nmos w=64u l=3u ng=8
XMBC0 IBCOL bcn ref VSS sg13_hv_nmos w=160u l=2u ng=16

* Derive the half-microamp branches
* The NMOS cascode bias takes its current from the PMOS stack rather than from
* bp, because bp itself needs bcn and the loop would have a zero-current state.
XMB1 ref1 IBCOL VSS VSS sg13_hv_nmos w=16u l=3u ng=2
XMBC1 bp bcn ref1 VSS sg13_hv_nmos w=40u l=2u ng=4
XMB2 bp bp VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMB3 bcp IBCOL VSS VSS sg13_hv_nmos w=16u l=3u ng=2
XMB4 bcn bcp VDD VDD sg13_hv_pmos w=6u l=4u ng=1

* Bias the cascode gates with self-cascode stacks
XMCN1 bcn bcn cn VSS sg13_hv_nmos w=40u l=2u ng=4
XMCN2 cn bcn VSS VSS sg13_hv_nmos w=2.5u l=4u ng=1
XMCP1 bcp bcp cp VDD sg13_hv_pmos w=32u l=1u ng=4
XMCP2 cp bcp VDD VDD sg13_hv_pmos w=6u l=4u ng=1

* Steer the tail current
XMT tail bp VDD VDD sg13_hv_pmos w=48u l=2u ng=24
XM1 fold_out FB tail tail sg13_hv_pmos w=144u l=0.6u ng=12
XM2 fold_ref VCON tail tail sg13_hv_pmos w=144u l=0.6u ng=12

* Fold into the cascodes
XMN3 fold_ref IBCOL VSS VSS sg13_hv_nmos w=256u l=3u ng=32
XMN4 fold_out IBCOL VSS VSS sg13_hv_nmos w=256u l=3u ng=32
XMN5 mir bcn fold_ref VSS sg13_hv_nmos w=160u l=2u ng=16
XMN6 OUT bcn fold_out VSS sg13_hv_nmos w=160u l=2u ng=16

* Mirror onto the output
XMP7 pa mir VDD VDD sg13_hv_pmos w=20u l=1u ng=4
XMP8 pb mir VDD VDD sg13_hv_pmos w=20u l=1u ng=4
XMP9 mir bcp pa VDD sg13_hv_pmos w=128u l=1u ng=16
XMP10 OUT bcp pb VDD sg13_hv_pmos w=128u l=1u ng=16

* Feed back through Ca, four 0.125 pF units
* The bottom plates sit on OUT, so their substrate capacitance is driven and
* stays off the summing node.
XCA1 COL OUT cap_cmim w=9.075u l=9.075u
XCA2 COL OUT cap_cmim w=9.075u l=9.075u
XCA3 COL OUT cap_cmim w=9.075u l=9.075u
XCA4 COL OUT cap_cmim w=9.075u l=9.075u

* Reset across Ca
XMRN COL RST OUT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRP COL RSTB OUT VDD sg13_hv_pmos w=2u l=0.4u ng=1

* Add wire loads
XWFB FB VSS cparasitic c=5f
XWFOLDO fold_out VSS cparasitic c=5f
XWFOLDR fold_ref VSS cparasitic c=5f
XWOUT OUT VSS cparasitic c=10f

.ends colamp
