* rest of the pixel array on the gate line

* The benches draw four pixels of a 512-row column. The other 508 load the
* gate line with their MDI gates, biased as in the reset phase, and their
* share of the line's wiring (11.7 fF a pixel in the extracted pixel).
.subckt array_load VG DET INTG VDD VSS
XMDI INTG VG DET VDD sg13_hv_pmos w=0.5u l=12u ng=1 m=508
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWVG VG VSS cparasitic c=5.94p
.ends array_load
