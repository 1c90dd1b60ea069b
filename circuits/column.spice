* comread readout column

.subckt column VGL RSTL PREL INJL COL OUT
+ PIX_RST GATE_ON GATE_HOLD DET_PRESET COL_RST CLAMP SAMPLE TEST SEL
+ VDETREF VCON VCLAMP VTEST IBDI IBHOLD IBCOL IBBUF VDD VDDD VSS

* control level shifters
* Net names are case-blind in SPICE, so the VDD-level nets carry a _hv suffix.
XLSRST PIX_RST RSTL pix_rst_hv_b VDDD VDD VSS lvlshift
XLSGATE GATE_ON gate_hv gate_hv_b VDDD VDD VSS lvlshift
XLSHOLD GATE_HOLD hold_hv hold_hv_b VDDD VDD VSS lvlshift
XLSPRE DET_PRESET preset_hv PREL VDDD VDD VSS lvlshift
XLSCOL COL_RST col_rst_hv col_rst_hv_b VDDD VDD VSS lvlshift
XLSTEST TEST test_hv test_hv_b VDDD VDD VSS lvlshift

* replica bias, hold level and gate line
Xbias VDETREF VDETREF IBDI IBHOLD gate_hv gate_hv_b hold_hv hold_hv_b VGL VDD VSS dibias

* charge amplifier on the column bus
Xamp COL COL amp_out VCON col_rst_hv col_rst_hv_b IBCOL VDD VSS colamp

* CDS, buffer and column select onto the output line
Xoutput amp_out OUT CLAMP SAMPLE SEL VCLAMP IBBUF VDD VDDD VSS column_output

* test injection switch onto the Cinj line
XMTESTN INJL test_hv VTEST VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTESTP INJL test_hv_b VTEST VDD sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTESTOFF INJL test_hv_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the line carries 512 Cinj in series with their detector nodes, so a few
* kOhm of switch still passes the slow ramp with microvolts of drop

* column wiring, 512 rows
* The gate, reset, preset and Cinj lines (VGL, RSTL, PREL, INJL) are global
* to the array. Each runs along its row and they are tied at the array's
* side edges, so every column's bias block, level shifters and test switch
* drive the same nets, and each column's share is the load of 512 pixels.
XWCOL COL VSS cparasitic c=2p
XWRST RSTL VSS cparasitic c=2p
XWPRE PREL VSS cparasitic c=2p
XWINJ INJL VSS cparasitic c=2p
XWAMP amp_out VSS cparasitic c=20f

.ends column

* correlated double sampling, output buffer and column select
.subckt column_output IN LINE CLAMP SAMPLE SEL VCLAMP IBBUF VDD VDDD VSS

XLSCLAMP CLAMP clamp_hv clamp_hv_b VDDD VDD VSS lvlshift
XLSSAMPLE SAMPLE sample_hv sample_hv_b VDDD VDD VSS lvlshift

Xcds IN hold VCLAMP clamp_hv clamp_hv_b sample_hv sample_hv_b VDD VSS cds

* unity gain
Xbuf hold buf_out buf_out IBBUF VDD VSS outbuf

Xsel SEL buf_out LINE VDDD VDD VSS colsel

.ends column_output
