* comread test-mode readback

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

* test ramps returned between frames: a short Tint = 0 frame with a fast
* ramp, then the judged frame with 2.0 V over its 1.5 ms integration
VTEST vtest_source 0 pwl(0 0 10u 0 60u 2.5333 70u 2.5333 80u 0
+ 250u 0 2150u 2.5333 2235u 2.5333 2245u 0)
RTEST vtest_source vtest 100

* logic inputs with real edges: the ramp frames, then a Tint = 0 reference
* RST_N ends the first frame 2 us after its INT falls, before its rows are
* read. No figure comes from them, and their guarded readout took a third of
* the run. The reset leaves the sequencer as a finished readout does, in
* idle with the preset closed, which is where VTEST then returns.
VINT int_source 0 pwl(0 0 10u 0 10.005u {vddd} 60u {vddd} 60.005u 0
+ 150u 0 150.005u {vddd} 2150u {vddd} 2150.005u 0
+ 2260u 0 2260.005u {vddd} 2510u {vddd} 2510.005u 0)
RINT int_source int 1k
CINT int 0 0.1p
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vddd} 62u {vddd} 62.005u 0 64u 0 64.005u {vddd})
RRSTN rstn_source rst_n 1k
CRSTN rst_n 0 0.1p
VTESTEN testen_source 0 {vddd}
RTESTEN testen_source test 1k

* Timestep guard, bench only: breakpoints every 8 ns while the sequencer's
* outputs can change. d_cosim cannot step Icarus back in time, so an analog
* step must stay shorter than its 10 ns output delay around those events.
VGUARD0 guard0 0 pulse(0 1 0 8n 8n 8n 32n 94)
RGUARD0 guard0 0 1Meg
VGUARD1 guard1 0 pulse(0 1 9.9u 8n 8n 8n 32n 25)
RGUARD1 guard1 0 1Meg
VGUARD2 guard2 0 pulse(0 1 59.9u 8n 8n 8n 32n 160)
RGUARD2 guard2 0 1Meg
VGUARD3 guard3 0 pulse(0 1 149.9u 8n 8n 8n 32n 25)
RGUARD3 guard3 0 1Meg
VGUARD4 guard4 0 pulse(0 1 350u 8n 8n 8n 32n 25)
RGUARD4 guard4 0 1Meg
VGUARD5 guard5 0 pulse(0 1 650u 8n 8n 8n 32n 25)
RGUARD5 guard5 0 1Meg
VGUARD6 guard6 0 pulse(0 1 2149.9u 8n 8n 8n 32n 80)
RGUARD6 guard6 0 1Meg
VGUARD7 guard7 0 pulse(0 1 2199.9u 8n 8n 8n 32n 820)
RGUARD7 guard7 0 1Meg
VGUARD8 guard8 0 pulse(0 1 2259.9u 8n 8n 8n 32n 25)
RGUARD8 guard8 0 1Meg
VGUARD9 guard9 0 pulse(0 1 2460u 8n 8n 8n 32n 25)
RGUARD9 guard9 0 1Meg
VGUARD10 guard10 0 pulse(0 1 2509.9u 8n 8n 8n 32n 80)
RGUARD10 guard10 0 1Meg
VGUARD11 guard11 0 pulse(0 1 2559.9u 8n 8n 8n 32n 820)
RGUARD11 guard11 0 1Meg

* sequencer in co-simulation
Xseq int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample
+ row0 row1 row2 row3 row4 overrun selt0 selt1 selb0 selb1 vddd 0 sequencer

* row drivers, each with the rest of its 640-pixel row; row 4 holds no
* bench pixel
XROW0 row0 sel0 sel0_b vddd vrows 0 lvlshift
XROW1 row1 sel1 sel1_b vddd vrows 0 lvlshift
XROW2 row2 sel2 sel2_b vddd vrows 0 lvlshift
XROW3 row3 sel3 sel3_b vddd vrows 0 lvlshift
XROW4 row4 sel4 sel4_b vddd vrows 0 lvlshift
XRL0 sel0 vrst buses vdd 0 row_load
XRL1 sel1 vrst buses vdd 0 row_load
XRL2 sel2 vrst buses vdd 0 row_load
XRL3 sel3 vrst buses vdd 0 row_load
XRL4 sel4 vrst buses vdd 0 row_load pixels=640

Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test selt0
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* pixels with no detector, all on the one Cinj line
Xp0 det0 vgl injl rstl sel0 prel vrst vdetref col vdd 0 pixel
Xp1 det1 vgl injl rstl sel1 prel vrst vdetref col vdd 0 pixel
Xp2 det2 vgl injl rstl sel2 prel vrst vdetref col vdd 0 pixel
Xp3 det3 vgl injl rstl sel3 prel vrst vdetref col vdd 0 pixel

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=508

* output line from the column, in group 0 at the far end, to the next stage
Xline line_in out neighbour others vdd 0 line

* Start from the all-zero state, which is the operating point because every
* source is at zero at t = 0. At slow_cold the operating-point search fails
* on the test pixels' floating nodes, and its fallback leaves a shunt that
* drew tens of picoamperes from every detector node through the run.
.control
save v(out) v(selt0) v(vtest) v(pix_rst) v(gate_on) v(row0) v(row1) v(row2) v(row3)
+ v(det1) v(xp1.intg)
tran 1u 2590u uic

* second test frame and the reference frame
meas tran t_start when v(pix_rst)=0.5 fall=1 td=100u
meas tran t_end when v(gate_on)=0.5 fall=1 td=100u
meas tran ramp_start find v(vtest) at=$&t_start
meas tran ramp_end find v(vtest) at=$&t_end
let step_v = ramp_end - ramp_start
echo "step_v = $&step_v"

meas tran t_test0 when v(row0)=0.5 fall=1 td=2150u
meas tran t_test1 when v(row1)=0.5 fall=1 td=2150u
meas tran t_test2 when v(row2)=0.5 fall=1 td=2150u
meas tran t_test3 when v(row3)=0.5 fall=1 td=2150u
meas tran t_ref0 when v(row0)=0.5 fall=1 td=2500u
meas tran t_ref1 when v(row1)=0.5 fall=1 td=2500u
meas tran t_ref2 when v(row2)=0.5 fall=1 td=2500u
meas tran t_ref3 when v(row3)=0.5 fall=1 td=2500u

* output line at the end of the column's slot in each row
meas tran t_slot_test0 when v(selt0)=0.5 fall=1 td=$&t_test0
meas tran t_slot_test1 when v(selt0)=0.5 fall=1 td=$&t_test1
meas tran t_slot_test2 when v(selt0)=0.5 fall=1 td=$&t_test2
meas tran t_slot_test3 when v(selt0)=0.5 fall=1 td=$&t_test3
meas tran t_slot_ref0 when v(selt0)=0.5 fall=1 td=$&t_ref0
meas tran t_slot_ref1 when v(selt0)=0.5 fall=1 td=$&t_ref1
meas tran t_slot_ref2 when v(selt0)=0.5 fall=1 td=$&t_ref2
meas tran t_slot_ref3 when v(selt0)=0.5 fall=1 td=$&t_ref3
let t_read_test0 = t_slot_test0 - 2n
let t_read_test1 = t_slot_test1 - 2n
let t_read_test2 = t_slot_test2 - 2n
let t_read_test3 = t_slot_test3 - 2n
let t_read_ref0 = t_slot_ref0 - 2n
let t_read_ref1 = t_slot_ref1 - 2n
let t_read_ref2 = t_slot_ref2 - 2n
let t_read_ref3 = t_slot_ref3 - 2n
meas tran test0 find v(out) at=$&t_read_test0
meas tran test1 find v(out) at=$&t_read_test1
meas tran test2 find v(out) at=$&t_read_test2
meas tran test3 find v(out) at=$&t_read_test3
meas tran ref0 find v(out) at=$&t_read_ref0
meas tran ref1 find v(out) at=$&t_read_ref1
meas tran ref2 find v(out) at=$&t_read_ref2
meas tran ref3 find v(out) at=$&t_read_ref3

echo "test0_v = $&test0"
echo "test1_v = $&test1"
echo "test2_v = $&test2"
echo "test3_v = $&test3"
echo "ref0_v = $&ref0"
echo "ref1_v = $&ref1"
echo "ref2_v = $&ref2"
echo "ref3_v = $&ref3"
.endc
.end
