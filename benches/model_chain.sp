* comread amplifier, CDS and buffer transfer, model parameters

.include circuits/column.spice
.include circuits/pixel.spice
.include circuits/dibias.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include circuits/colsel.spice
.include benches/line.spice

.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* pixel levels across the span, each pixel on its own reset line, and
* raised for a second pass to 0.95, 1.70 and 2.45 V
VRST1 vrst1_source 0 pwl(0 0 1u 0.575)
RRST1 vrst1_source vrst1 100
VRST2 vrst2_source 0 pwl(0 0 1u 1.325)
RRST2 vrst2_source vrst2 100
VRST3 vrst3_source 0 pwl(0 0 1u 2.075)
RRST3 vrst3_source vrst3 100

* Drive each lit pixel's reset gate 2 V above its level until 20 us. From a
* VDD gate the reset switch passes no more than about 2.0 V at slow_cold,
* short of the largest frame node, while 2 V of gate drive passes any level
* with no more than 2 V across the gate oxide. The bench only sets the
* level, which each row reads after the switch has opened.
VRSTGATE1 rstgate1_source 0 pwl(0 0 1u 2.575 20u 2.575 20.002u 0)
RRSTGATE1 rstgate1_source rst_high1 1k
VRSTGATE2 rstgate2_source 0 pwl(0 0 1u 3.325 20u 3.325 20.002u 0)
RRSTGATE2 rstgate2_source rst_high2 1k
VRSTGATE3 rstgate3_source 0 pwl(0 0 1u 4.075 20u 4.075 20.002u 0)
RRSTGATE3 rstgate3_source rst_high3 1k

* reset the pixels until 20 us, then read four rows from 30 us at the
* sequencer's clock events: col_rst off 10, clamp off 13, select on 14,
* sample off 39, select off 40, col_rst on 41, clamp and sample on 50
VPIXRST pixrst_source 0 pwl(0 0 1u {vddd} 20u {vddd} 20.002u 0)
RPIXRST pixrst_source pix_rst 1k
VCOLRST colrst_source 0 pwl(0 0 1u {vddd} 31u {vddd} 31.002u 0 34.1u 0
+ 34.102u {vddd} 36u {vddd} 36.002u 0 39.1u 0 39.102u {vddd} 41u {vddd}
+ 41.002u 0 44.1u 0 44.102u {vddd} 46u {vddd} 46.002u 0 49.1u 0 49.102u {vddd})
RCOLRST colrst_source col_rst 1k
VCLAMPON clamp_source 0 pwl(0 0 1u {vddd} 31.3u {vddd} 31.302u 0 35u 0
+ 35.002u {vddd} 36.3u {vddd} 36.302u 0 40u 0 40.002u {vddd} 41.3u {vddd}
+ 41.302u 0 45u 0 45.002u {vddd} 46.3u {vddd} 46.302u 0 50u 0 50.002u {vddd})
RCLAMPON clamp_source clamp 1k
VSAMPLE sample_source 0 pwl(0 0 1u {vddd} 33.9u {vddd} 33.902u 0 35u 0
+ 35.002u {vddd} 38.9u {vddd} 38.902u 0 40u 0 40.002u {vddd} 43.9u {vddd}
+ 43.902u 0 45u 0 45.002u {vddd} 48.9u {vddd} 48.902u 0 50u 0 50.002u {vddd})
RSAMPLE sample_source sample 1k
VROW0 row0_source 0 pwl(0 0 1u 0 31.4u 0 31.402u {vddd} 34u {vddd} 34.002u 0)
RROW0 row0_source row0 1k
VROW1 row1_source 0 pwl(0 0 1u 0 36.4u 0 36.402u {vddd} 39u {vddd} 39.002u 0)
RROW1 row1_source row1 1k
VROW2 row2_source 0 pwl(0 0 1u 0 41.4u 0 41.402u {vddd} 44u {vddd} 44.002u 0)
RROW2 row2_source row2 1k
VROW3 row3_source 0 pwl(0 0 1u 0 46.4u 0 46.402u {vddd} 49u {vddd} 49.002u 0)
RROW3 row3_source row3 1k
VLOW low_source 0 0
RGATE low_source gate_on 1k
RHOLD low_source gate_hold 1k
RPRESET low_source det_preset 1k
RTESTEN low_source test 1k
RCOLSEL low_source column_select 1k
VTEST vtest_source 0 0
RTEST vtest_source vtest 100

* row drivers
XROW0 row0 sel0 sel0_b vddd vrows 0 lvlshift
XROW1 row1 sel1 sel1_b vddd vrows 0 lvlshift
XROW2 row2 sel2 sel2_b vddd vrows 0 lvlshift
XROW3 row3 sel3 sel3_b vddd vrows 0 lvlshift

Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test column_select
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* pixels with no detector, gate line off
Xp0 det0 vgl injl rstl sel0 prel vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rst_high1 sel1 prel vrst1 vdetref col vdd 0 pixel
RP1 det1 vrst1 1Meg
Xp2 det2 vgl injl rst_high2 sel2 prel vrst2 vdetref col vdd 0 pixel
RP2 det2 vrst2 1Meg
Xp3 det3 vgl injl rst_high3 sel3 prel vrst3 vdetref col vdd 0 pixel
RP3 det3 vrst3 1Meg

* The chain ends at the buffer's output, with its select open. The line
* is the multiplexer's own model, from its own bench.
Xline line_in out neighbour others vdd 0 line

.control
save v(xcol.xoutput.buf_out) v(xcol.amp_out) v(xcol.xoutput.hold) v(xp0.intg) v(xp1.intg) v(xp2.intg) v(xp3.intg) v(vcon) v(vclamp)
tran 0.1u 52u

* references
meas tran vcon_v find v(vcon) at=25u
meas tran vclamp_v find v(vclamp) at=25u

* each row: pixel and amplifier before select, amplifier before sample
* opens, hold and output after

meas tran pix0_v find v(xp0.intg) at=31.35u
meas tran amp_reset0_v find v(xcol.amp_out) at=31.35u
meas tran amp0_v find v(xcol.amp_out) at=33.85u
meas tran hold0_v find v(xcol.xoutput.hold) at=34.6u
meas tran out0_v find v(xcol.xoutput.buf_out) at=34.9u

meas tran pix1_v find v(xp1.intg) at=36.35u
meas tran amp_reset1_v find v(xcol.amp_out) at=36.35u
meas tran amp1_v find v(xcol.amp_out) at=38.85u
meas tran hold1_v find v(xcol.xoutput.hold) at=39.6u
meas tran out1_v find v(xcol.xoutput.buf_out) at=39.9u

meas tran pix2_v find v(xp2.intg) at=41.35u
meas tran amp_reset2_v find v(xcol.amp_out) at=41.35u
meas tran amp2_v find v(xcol.amp_out) at=43.85u
meas tran hold2_v find v(xcol.xoutput.hold) at=44.6u
meas tran out2_v find v(xcol.xoutput.buf_out) at=44.9u

meas tran pix3_v find v(xp3.intg) at=46.35u
meas tran amp_reset3_v find v(xcol.amp_out) at=46.35u
meas tran amp3_v find v(xcol.amp_out) at=48.85u
meas tran hold3_v find v(xcol.xoutput.hold) at=49.6u
meas tran out3_v find v(xcol.xoutput.buf_out) at=49.9u

* second pass, read as rows 4 to 6
alter @vrst1[pwl] = [ 0 0 1u 0.95 ]
alter @vrst2[pwl] = [ 0 0 1u 1.70 ]
alter @vrst3[pwl] = [ 0 0 1u 2.45 ]
alter @vrstgate1[pwl] = [ 0 0 1u 2.95 20u 2.95 20.002u 0 ]
alter @vrstgate2[pwl] = [ 0 0 1u 3.70 20u 3.70 20.002u 0 ]
alter @vrstgate3[pwl] = [ 0 0 1u 4.45 20u 4.45 20.002u 0 ]
tran 0.1u 52u

meas tran pix4_v find v(xp1.intg) at=36.35u
meas tran amp_reset4_v find v(xcol.amp_out) at=36.35u
meas tran amp4_v find v(xcol.amp_out) at=38.85u
meas tran hold4_v find v(xcol.xoutput.hold) at=39.6u
meas tran out4_v find v(xcol.xoutput.buf_out) at=39.9u

meas tran pix5_v find v(xp2.intg) at=41.35u
meas tran amp_reset5_v find v(xcol.amp_out) at=41.35u
meas tran amp5_v find v(xcol.amp_out) at=43.85u
meas tran hold5_v find v(xcol.xoutput.hold) at=44.6u
meas tran out5_v find v(xcol.xoutput.buf_out) at=44.9u

meas tran pix6_v find v(xp3.intg) at=46.35u
meas tran amp_reset6_v find v(xcol.amp_out) at=46.35u
meas tran amp6_v find v(xcol.amp_out) at=48.85u
meas tran hold6_v find v(xcol.xoutput.hold) at=49.6u
meas tran out6_v find v(xcol.xoutput.buf_out) at=49.9u
.endc
.end
