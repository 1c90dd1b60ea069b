* comread output multiplexer, two groups of four columns

.include circuits/column.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/colsel.spice
.include circuits/lvlshift.spice
.include benches/sequencer.spice
.include benches/line.spice

.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* held levels at H: dark (2.09 V), full scale (1.00 V) and mid span
* The amplifier outputs that give them through the CDS gain of 0.5 from
* VCON, as the column amplifier would drive them in the transfer.
.param dark=2.58 full=0.40 mid=1.40

* logic inputs with real edges
* INT falls in the reset phase, a frame with Tint = 0, so that the rows
* start soon after power-up.
VINT int_source 0 pwl(0 0 2.5u 0 2.505u {vddd} 2.8u {vddd} 2.805u 0)
RINT int_source int 1k
CINT int 0 0.1p
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vddd})
RRSTN rstn_source rst_n 1k
CRSTN rst_n 0 0.1p

* sequencer in co-simulation, short reset and settle phases
Xseq int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample
+ row0 row1 row2 row3 row4 overrun selt0 selt1 selb0 selb1 vddd 0 sequencer_mux

* Amplifier outputs, one for each column, at VCON but while its row is
* selected. In row 0 group 1 steps lines 1 and 2 by full scale both ways
* from group 0's levels and holds lines 3 and 4 beside them. Row 1 does the
* reverse. The bench judges row 0, whose first group sets the lines'
* levels.
BAMP0 amp0_source 0 v = v(vcon) + ({dark}-{mid})*v(row0)/{vddd}
BAMP1 amp1_source 0 v = v(vcon) + ({full}-{mid})*v(row0)/{vddd}
BAMP2 amp2_source 0 v = v(vcon) + ({dark}-{mid})*v(row1)/{vddd}
BAMP3 amp3_source 0 v = v(vcon) + ({full}-{mid})*v(row1)/{vddd}
BAMP4 amp4_source 0 v = v(vcon) + ({full}-{mid})*v(row0)/{vddd}
BAMP5 amp5_source 0 v = v(vcon) + ({dark}-{mid})*v(row0)/{vddd}
BAMP6 amp6_source 0 v = v(vcon) + ({full}-{mid})*v(row1)/{vddd}
BAMP7 amp7_source 0 v = v(vcon) + ({dark}-{mid})*v(row1)/{vddd}
RAMP0 amp0_source amp0 1k
RAMP1 amp1_source amp1 1k
RAMP2 amp2_source amp2 1k
RAMP3 amp3_source amp3 1k
RAMP4 amp4_source amp4 1k
RAMP5 amp5_source amp5 1k
RAMP6 amp6_source amp6 1k
RAMP7 amp7_source amp7 1k

* buffer bias of the other seven columns
IBBUF1 vdd ibbuf1 pwl(0 0 1u 2u)
IBBUF2 vdd ibbuf2 pwl(0 0 1u 2u)
IBBUF3 vdd ibbuf3 pwl(0 0 1u 2u)
IBBUF4 vdd ibbuf4 pwl(0 0 1u 2u)
IBBUF5 vdd ibbuf5 pwl(0 0 1u 2u)
IBBUF6 vdd ibbuf6 pwl(0 0 1u 2u)
IBBUF7 vdd ibbuf7 pwl(0 0 1u 2u)

* column c drives line (c mod 4) + 1, lines 1 and 3 on the top edge
Xc0 amp0 line1 clamp sample selt0 vclamp ibbuf vdd vddd 0 column_output
Xc1 amp1 line2 clamp sample selb0 vclamp ibbuf1 vdd vddd 0 column_output
Xc2 amp2 line3 clamp sample selt0 vclamp ibbuf2 vdd vddd 0 column_output
Xc3 amp3 line4 clamp sample selb0 vclamp ibbuf3 vdd vddd 0 column_output
Xc4 amp4 line1 clamp sample selt1 vclamp ibbuf4 vdd vddd 0 column_output
Xc5 amp5 line2 clamp sample selb1 vclamp ibbuf5 vdd vddd 0 column_output
Xc6 amp6 line3 clamp sample selt1 vclamp ibbuf6 vdd vddd 0 column_output
Xc7 amp7 line4 clamp sample selb1 vclamp ibbuf7 vdd vddd 0 column_output

* the lines, with the other 158 columns' buffers behind their open selects
Xtop line1 out1 line3 out3 others vdd 0 line_pair selects=158
Xbottom line2 out2 line4 out4 others vdd 0 line_pair selects=158

* Step at most 8 ns. d_cosim cannot step Icarus back in time, so an analog
* step must stay shorter than its 10 ns output delay.
.control
set wr_singlescale
save v(selt0) v(selt1) v(selb0) v(selb1) v(out1) v(out2) v(out3) v(out4)
+ v(xc0.buf_out) v(xc1.buf_out) v(xc2.buf_out) v(xc3.buf_out)
+ v(xc4.buf_out) v(xc5.buf_out) v(xc6.buf_out) v(xc7.buf_out)
+ v(xc0.hold) v(xc5.hold)
tran 1n 9.5u 0 8n
wrdata mux.dat v(selt0) v(selt1) v(selb0) v(selb1) v(out1) v(out2) v(out3) v(out4)
+ v(xc0.buf_out) v(xc1.buf_out) v(xc2.buf_out) v(xc3.buf_out)
+ v(xc4.buf_out) v(xc5.buf_out) v(xc6.buf_out) v(xc7.buf_out)
+ v(xc0.hold) v(xc5.hold)
.endc
.end
