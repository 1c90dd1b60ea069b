* logic to VDD level shifter

.subckt lvlshift IN OUT OUTB VDDD VDD VSS

* input complement at VDDD
XMNI in_b IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum length, drives one hv gate
XMPI in_b IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for a centred trip point

* pull-downs with VDDD gate drive
XMN1 latch_b IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide, to beat the PMOS with only 1.08 V on the gate
XMN2 latch in_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* matches XMN1

* cross-coupled loads
XMP1 latch_b latch VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long and narrow, so the pull-down wins at ss, -40 C
XMP2 latch latch_b VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches XMP1

* OUT driver
XMN3 out_drive latch VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small, keeps the latch node light
XMP3 out_drive latch VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* twice the NMOS width
XMN4 OUT out_drive VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 5 pF fall in about 13 ns at ss
XMP4 OUT out_drive VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 5 pF rise in under 20 ns at ss

* OUTB driver
XMN5 outb_drive latch_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as XMN3
XMP5 outb_drive latch_b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as XMP3
XMN6 OUTB outb_drive VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
* as XMN4
XMP6 OUTB outb_drive VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
* as XMP4

.ends lvlshift
