* comread output settling after row select

.include circuits/column.spice
.include circuits/pixel.spice
.include circuits/dibias.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include circuits/colsel.spice
.include benches/detector.spice
.include benches/sequencer.spice
.include benches/array.spice
.include benches/line.spice

* solve with KLU, because the default sparse solver spent most of a slow_cold
* run refactoring the matrix
.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* test input, held at zero
VTEST vtest_source 0 0
RTEST vtest_source vtest 100

* logic inputs with real edges, short reset build
VINT int_source 0 pwl(0 0 10u 0 10.005u {vddd} 300u {vddd} 300.005u 0)
RINT int_source int 1k
CINT int 0 0.1p
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vddd})
RRSTN rstn_source rst_n 1k
CRSTN rst_n 0 0.1p
VTESTEN testen_source 0 0
RTESTEN testen_source test 1k

* Timestep guard, bench only: breakpoints every 8 ns while the sequencer's
* outputs can change. d_cosim cannot step Icarus back in time, so an analog
* step must stay shorter than its 10 ns output delay around those events.
VGUARD0 guard0 0 pulse(0 1 0 8n 8n 8n 32n 94)
RGUARD0 guard0 0 1Meg
VGUARD1 guard1 0 pulse(0 1 9.9u 8n 8n 8n 32n 25)
RGUARD1 guard1 0 1Meg
VGUARD2 guard2 0 pulse(0 1 210u 8n 8n 8n 32n 25)
RGUARD2 guard2 0 1Meg
VGUARD3 guard3 0 pulse(0 1 260u 8n 8n 8n 32n 25)
RGUARD3 guard3 0 1Meg
VGUARD4 guard4 0 pulse(0 1 299.9u 8n 8n 8n 32n 80)
RGUARD4 guard4 0 1Meg
VGUARD5 guard5 0 pulse(0 1 349.9u 8n 8n 8n 32n 320)
RGUARD5 guard5 0 1Meg

* sequencer in co-simulation, 250 us reset phase with the 200 us preset, so
* that the gate line settles before the preset opens
Xseq int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample
+ row0 row1 row2 row3 row4 overrun selt0 selt1 selb0 selb1 vddd 0 sequencer_short

* row drivers, each with the rest of its 640-pixel row
XROW0 row0 sel0 sel0_b vddd vrows 0 lvlshift
XROW1 row1 sel1 sel1_b vddd vrows 0 lvlshift
XRL0 sel0 vrst buses vdd 0 row_load
XRL1 sel1 vrst buses vdd 0 row_load

* The column's select is held closed, so that the buffer drives the whole
* line through the transfer and the settling is read at the line's end.
VSELECT select_source 0 pwl(0 0 1u {vddd})
RSELECT select_source column_select 1k
Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test column_select
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* zero-charge pixel and a pixel lit to full scale in the 40 us integration
Xp0 det0 vgl injl rstl sel0 prel vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel1 prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph=24.4n

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=510

* output line from the column, at the far end, to the next stage
Xline line_in out neighbour others vdd 0 line

.control
save v(out) v(sel0) v(sel1) v(xp1.intg)
tran 1u 360u

meas tran t_sel0 when v(sel0)=1.5 rise=1 td=340u
meas tran t_sel1 when v(sel1)=1.5 rise=1 td=340u
meas tran intg_fs find v(xp1.intg) at=$&t_sel1
let t_sel0_us = t_sel0 * 1e6
let t_sel1_us = t_sel1 * 1e6
echo "intg_fs_v = $&intg_fs"
echo "t_sel0_us = $&t_sel0_us"
echo "t_sel1_us = $&t_sel1_us"
wrdata settle.dat v(out)
.endc
.end
