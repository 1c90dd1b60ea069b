* output line along an array edge

* A line is Metal3, 1 um wide and 19.2 mm long, past 160 column selects.
* Each side has a VSS shield 2 um away, tied to VSS in every column cell, so
* the shields count as capacitance to VSS. The line is built as eight
* sections of 2.4 mm, each with its wire resistance, its capacitance to the
* substrate and the shields, 20 open column selects (the last section takes
* the rest of the 159 that a bench does not draw), and its residual coupling
* past the shield to the neighbouring line. The first section's input is the
* far end, where a bench places its own columns, and the last section's
* output carries the next stage.
*
* Budget, typical: wire to substrate 1.44 pF, shields 0.74 pF, open selects
* 159 x 10.1 fF = 1.61 pF, the next stage 1.0 pF, 4.8 pF in all.

* one section: Metal3 at 88 mohm/sq over 2.4 mm, 75 aF/um to the substrate,
* 19 aF/um to each shield at 2 um, 0.5 aF/um past a shield, and the open
* selects: the transmission gate of circuits/colsel.spice, held off, and
* its 3 fF tap
.subckt line_section A B NEIGHBOUR OTHERS VDD VSS switches=20 coupling=1.2f
XR A B Rparasitic r=212.5
XCSUB B VSS cparasitic c=180f
XCSHIELD B VSS cparasitic c=92.5f
XCNEIGHBOUR B NEIGHBOUR cparasitic c={coupling}
XOFFN OTHERS VSS B VSS sg13_hv_nmos w=5u l=0.45u ng=1 m={switches}
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
XOFFP OTHERS VDD B VDD sg13_hv_pmos w=10u l=0.4u ng=1 m={switches}
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCTAPS B VSS cparasitic c={switches*3f}
.ends line_section

* the chip's next stage, an ADC or pad driver input
.subckt next_stage IN VSS
XC IN VSS cap_cmim w=9.075u l=9.075u m=8
.ends next_stage

* one line with a quiet neighbour
* OTHERS is the output of the other columns' buffers behind their open
* selects, and NEIGHBOUR the neighbouring line, both held by the bench.
.subckt line IN OUT NEIGHBOUR OTHERS VDD VSS selects=159
X1 IN n1 NEIGHBOUR OTHERS VDD VSS line_section
X2 n1 n2 NEIGHBOUR OTHERS VDD VSS line_section
X3 n2 n3 NEIGHBOUR OTHERS VDD VSS line_section
X4 n3 n4 NEIGHBOUR OTHERS VDD VSS line_section
X5 n4 n5 NEIGHBOUR OTHERS VDD VSS line_section
X6 n5 n6 NEIGHBOUR OTHERS VDD VSS line_section
X7 n6 n7 NEIGHBOUR OTHERS VDD VSS line_section
X8 n7 OUT NEIGHBOUR OTHERS VDD VSS line_section switches={selects-140}
XNEXT OUT VSS next_stage
.ends line

* two neighbouring lines on one edge, coupled section by section
* Each section counts half of the coupling, so that the pair carries it once.
.subckt line_pair AIN AOUT BIN BOUT OTHERS VDD VSS selects=159
XA1 AIN a1 b1 OTHERS VDD VSS line_section coupling=0.6f
XA2 a1 a2 b2 OTHERS VDD VSS line_section coupling=0.6f
XA3 a2 a3 b3 OTHERS VDD VSS line_section coupling=0.6f
XA4 a3 a4 b4 OTHERS VDD VSS line_section coupling=0.6f
XA5 a4 a5 b5 OTHERS VDD VSS line_section coupling=0.6f
XA6 a5 a6 b6 OTHERS VDD VSS line_section coupling=0.6f
XA7 a6 a7 b7 OTHERS VDD VSS line_section coupling=0.6f
XA8 a7 AOUT BOUT OTHERS VDD VSS line_section switches={selects-140} coupling=0.6f
XB1 BIN b1 a1 OTHERS VDD VSS line_section coupling=0.6f
XB2 b1 b2 a2 OTHERS VDD VSS line_section coupling=0.6f
XB3 b2 b3 a3 OTHERS VDD VSS line_section coupling=0.6f
XB4 b3 b4 a4 OTHERS VDD VSS line_section coupling=0.6f
XB5 b4 b5 a5 OTHERS VDD VSS line_section coupling=0.6f
XB6 b5 b6 a6 OTHERS VDD VSS line_section coupling=0.6f
XB7 b6 b7 a7 OTHERS VDD VSS line_section coupling=0.6f
XB8 b7 BOUT AOUT OTHERS VDD VSS line_section switches={selects-140} coupling=0.6f
XNEXTA AOUT VSS next_stage
XNEXTB BOUT VSS next_stage
.ends line_pair
