* rest of the pixel array on the global lines and the row selects

* The gate, reset, preset and Cinj lines are global to the array. Each runs
* along its row and they are tied at the array's side edges, so a column
* drives the share of 512 pixels. The benches draw a few of them, and the
* rest load the gate line with their MDI gates, biased as in the reset
* phase, and with the gate line's wiring as extracted in the pixel: its
* couplings to the other global lines, to the column bus, to the pixel's own
* nodes and to the supplies. The row selects are low but for one row, so the
* gate line's few attofarads to them are counted with VSS. The column bus
* also carries its extracted couplings to the reset, preset and Cinj lines,
* because their edges kick it; its capacitance to the rest is in the
* column's bus estimate.
.subckt array_load VG RST PRE INJ COL DET INTG VDD VSS pixels=508
XMDIS MID VG DET VDD sg13_hv_pmos w=0.3u l=10u ng=1 m={pixels}
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDID INTG VG MID VDD sg13_hv_pmos w=0.3u l=10u ng=1 m={pixels}
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCVGRST VG RST cparasitic c={pixels*0.309f}
XCVGPRE VG PRE cparasitic c={pixels*0.135f}
XCVGINJ VG INJ cparasitic c={pixels*0.663f}
XCVGCOL VG COL cparasitic c={pixels*0.127f}
XCVGDET VG DET cparasitic c={pixels*0.460f}
XCVGINTG VG INTG cparasitic c={pixels*0.165f}
XCVGMID VG MID cparasitic c={pixels*0.241f}
XCVGVDD VG VDD cparasitic c={pixels*12.966f}
XCVGVSS VG VSS cparasitic c={pixels*2.055f}
XCCOLRST COL RST cparasitic c={pixels*0.050f}
XCCOLPRE COL PRE cparasitic c={pixels*0.037f}
XCCOLINJ COL INJ cparasitic c={pixels*0.609f}
.ends array_load

* A row select carries 640 pixels. The bench's own pixel is drawn, and this
* load adds the other 639: their MSEL gates, and the select line's wiring as
* extracted in the pixel. The other columns drive their own shares of the
* global lines and their own buses, so the couplings to them end on quiet
* nodes at their readout levels: the reset, Cinj and preset lines are low
* then, the other buses (BUS) sit at VCON, and the integration nodes near
* VRST. Both ends of the 639 MSEL sit on BUS, because a selected pixel's
* integration node moves to its bus.
.subckt row_load SEL VRST BUS VDD VSS pixels=639
XMSEL BUS SEL BUS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m={pixels}
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSELVSS SEL VSS cparasitic c={pixels*2.602f}
XCSELVRST SEL VRST cparasitic c={pixels*1.233f}
XCSELCOL SEL BUS cparasitic c={pixels*0.102f}
XCSELVDD SEL VDD cparasitic c={pixels*0.004f}
.ends row_load
