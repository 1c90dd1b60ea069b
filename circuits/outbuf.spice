* output buffer
.subckt outbuf IN FB OUT IBBUF VDD VSS

* mirror the bias reference
xmb0 IBBUF IBBUF VSS VSS sg13_hv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA reference diode
xmb1 bp IBBUF VSS VSS sg13_hv_nmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA into the PMOS diode
xmbp bp bp VDD VDD sg13_hv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS diode, sets the PMOS tail
xmb2 bpt IBBUF VSS VSS sg13_hv_nmos w=1u l=4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA for the folding source diode
xmbt bpt bpt VDD VDD sg13_hv_pmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one twelfth of a folding source

* bias the cascode gates
xmb3 bpc IBBUF VSS VSS sg13_hv_nmos w=1u l=4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA for the PMOS cascode bias
xmq1 q1 bpc VDD VDD sg13_hv_pmos w=1u l=6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, drops 0.25 to 0.3 V for the folding sources
xmq2 bpc bpc q1 VDD sg13_hv_pmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ density of the PMOS cascodes
xmb4 bnc bp VDD VDD sg13_hv_pmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA for the NMOS cascode bias
xmr1 r1 bnc VSS VSS sg13_hv_nmos w=1u l=7u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, half of the drop for the sinks
xmr2 r2 bnc r1 VSS sg13_hv_nmos w=1u l=7u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, other half
xmr3 bnc bnc r2 VSS sg13_hv_nmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density of the NMOS cascodes

* bias the class AB control with replica stacks
* Each stack holds a control device's gate at its own Vgs plus that of an
* output device copy, so the quiescent current follows the copy's ratio.
xmab1 abn bp VDD VDD sg13_hv_pmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA into the NMOS stack
xmab2 abn abn abn2 VSS sg13_hv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ density of xmcn
xmab3 abn2 abn2 VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one sixteenth of xmon
xmab4 abp IBBUF VSS VSS sg13_hv_nmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA out of the PMOS stack
xmab5 abp abp abp2 VDD sg13_hv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of xmcp
xmab6 abp2 abp2 VDD VDD sg13_hv_pmos w=3u l=0.8u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u $ one sixteenth of xmop

* set the tail currents
xmtn tailn IBBUF VSS VSS sg13_hv_nmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 uA
xmtp tailp bp VDD VDD sg13_hv_pmos w=12u l=2u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 6 uA

* steer the tails with complementary input pairs
* The PMOS pair sits in its own well tied to the tail, which bootstraps the
* input capacitance. The pairs are sized for the input capacitance that the
* CDS gain trim (XCC9 in cds) expects, so a change of width moves the gain.
xmn1 fn1 IN tailn VSS sg13_hv_nmos w=8u l=0.5u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u $ small gate for the hold node
xmn2 fn2 FB tailn VSS sg13_hv_nmos w=8u l=0.5u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmn1
xmp1 fp1 IN tailp tailp sg13_hv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ gm near the NMOS pair
xmp2 fp2 FB tailp tailp sg13_hv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xmp1

* fold into the summing stage
* Each folding source carries the whole NMOS tail current, so that its node
* holds when a line step throws the pair fully to one side. A collapsed node
* takes tens of nanoseconds to recover and the output overshoots meanwhile.
xmt1 fn1 bpt VDD VDD sg13_hv_pmos w=12u l=2u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 6 uA, strong inversion for low gm
xmt2 fn2 bpt VDD VDD sg13_hv_pmos w=12u l=2u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u $ matches xmt1
xmc1 gp bpc fn1 VDD sg13_hv_pmos w=16u l=1u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ wide for a low Vdsat, gp sits 0.64 V below VDD at fast_hot
xmc2 mirror bpc fn2 VDD sg13_hv_pmos w=16u l=1u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u $ matches xmc1
xmd1 gn bnc fp1 VSS sg13_hv_nmos w=8u l=1u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u $ low Vdsat above the sinks
xmd2 mirror bnc fp2 VSS sg13_hv_nmos w=8u l=1u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches xmd1
xms1 fp1 mirror VSS VSS sg13_hv_nmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 uA, L=2u keeps the mirror pole high
xms2 fp2 mirror VSS VSS sg13_hv_nmos w=6u l=2u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xms1

* hold the output gates apart with the class AB control
xmcn gp abn gn VSS sg13_hv_nmos w=3u l=1u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 1.4 uA, half the summing branch
xmcp gn abp gp VDD sg13_hv_pmos w=6u l=1u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 1.4 uA, the other half

* drive the output
xmon OUT gn VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 20 uA quiescent, 0.6 mA on a line step
xmop OUT gp VDD VDD sg13_hv_pmos w=48u l=0.8u ng=6
+ as=11.52p ad=9.12p ps=66.88u pd=50.28u $ L=0.8u lifts Vsg to the headroom of xmt1 and xmc1

* compensate each output gate
* Rz, about 4 kohm, is near 1/gm of the output devices. A larger one adds
* phase on the line but flattens the loop gain with the select open.
xrzp gp zp VSS rppd w=0.5u l=8u
xccp zp OUT cap_cmim w=9.075u l=9.075u m=8
xrzn gn zn VSS rppd w=0.5u l=8u
xccn zn OUT cap_cmim w=9.075u l=9.075u m=8

* add wire loads
xw1 gp VSS cparasitic c=5f
xw2 gn VSS cparasitic c=5f
xw3 OUT VSS cparasitic c=20f
.ends outbuf
