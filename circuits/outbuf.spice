* output buffer
.subckt outbuf IN FB OUT IBBUF VDD VSS

* bias input and mirrors
xmb0 IBBUF IBBUF VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA reference diode
xmb1 bp IBBUF VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA to the PMOS diode
xmb2 bpc IBBUF VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA, PMOS cascode bias
xmb4 bpt IBBUF VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA, folding source bias
xmbp bp bp VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS mirror diode
xmb3 bnc bp VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA, NMOS cascode bias
xmbt bpt bpt VDD VDD sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, low gm folding sources

* filter the mirror gate
* The output load copies bp 16 times, so the diode noise is cut above a few MHz.
xcb VDD bp cap_cmim w=9.075u l=9.075u m=8 $ 1 pF, corner near 2 MHz

* cascode bias stacks
xmq1 q1 bpc VDD VDD sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, drop for the sources
xmq2 bpc bpc q1 VDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of the cascodes
xmr1 r1 bnc VSS VSS sg13_hv_nmos w=1u l=14u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ triode, drop for the sinks
xmr2 bnc bnc r1 VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ density of the cascodes

* tail currents
xmtn tailn IBBUF VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA
xmtp tailp bp VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 uA

* complementary input pairs
* The PMOS pair sits in its own well tied to the tail, which bootstraps the input capacitance.
xmn1 fn1 IN tailn VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, small gate
xmn2 fn2 FB tailn VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, small gate
xmp1 fp1 IN tailp tailp sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ gm near the NMOS pair
xmp2 fp2 FB tailp tailp sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ gm near the NMOS pair

* folded cascode summing stage
xmt1 fn1 bpt VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, low gm for noise
xmt2 fn2 bpt VDD VDD sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, low gm for noise
xmc1 stage1 bpc fn1 VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ small source cap
xmc2 mirror bpc fn2 VDD sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ small source cap
xmd1 stage1 bnc fp1 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small source cap
xmd2 mirror bnc fp2 VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small source cap
xms1 fp1 mirror VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, short of triode at 0.26 V
xms2 fp2 mirror VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA, short of triode at 0.26 V

* class A output stage
xmon OUT stage1 VSS VSS sg13_hv_nmos w=44u l=0.5u as=14.96p ad=14.96p ps=88.68u pd=88.68u $ weak inversion, high gm
xmop OUT bp VDD VDD sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 18 uA, slew into 5 pF

* miller compensation
* Rz sets the zero onto the output pole (Rz near (1 + CL/Cc)/gm of xmon).
xrz stage1 zc VSS rppd w=0.5u l=18u $ 9 kohm
xcc zc OUT cap_cmim w=9.075u l=9.075u m=16 $ 2 pF, sets bandwidth and noise

* wire loads
xw1 stage1 VSS cparasitic c=5f
xw2 OUT VSS cparasitic c=20f
.ends outbuf
