* comread last row of the array

.include circuits/column.spice
.include circuits/pixel.spice
.include circuits/dibias.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include circuits/colsel.spice
.include benches/detector.spice
.include benches/array.spice
.include benches/line.spice

* MDI's two halves in every bench pixel must carry pre_layout=1, the fitted
* model's gate overlap and so its gate-induced drain leakage, because the
* extraction's pre_layout=0 halves that leakage. scripts/fitted_mdi.tcl runs
* this deck with the extracted pixel set so.

.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* Time from the gate line's turn-off to the start of the last row: the
* 50 us settle phase and 511 rows of 42 clocks and 160 groups.
.param column_cycles=4
.param readout={50u + 511*(42 + 160*column_cycles)*0.1u}

* frame events in the sequencer's order: gate line on at 10 us, preset off
* at 210 us, reset off at 510 us, gate line off at 2010 us, the preset back
* on 0.5 us later, the line handed to its hold level 1 us after it turned
* off, and row 0 after the 50 us settle phase
.param t_off=2010u
.param t_first={t_off + 50u}
.param t_lit={t_off + readout}

* row events of row 0 and the last row, in 100 ns clocks from each row's
* start: col_rst off 10, clamp off 13, select on 14, sample off 39, select
* off 40, col_rst on 41, group 0's column select from clock 41.5 to half a
* clock before its slot ends, and clamp and sample on again at the next
* row's start
.param edge=2n

VTEST vtest_source 0 0
RTEST vtest_source vtest 100
VTESTEN testen_source 0 0
RTESTEN testen_source test 1k

VGATE gate_source 0 pwl(0 0 10u 0 {10u+edge} {vddd} {t_off} {vddd} {t_off+edge} 0)
RGATE gate_source gate_on 1k
VHOLD hold_source 0 pwl(0 0 {t_off+1u} 0 {t_off+1u+edge} {vddd})
RHOLD hold_source gate_hold 1k
VPRESET preset_source 0 pwl(0 0 1u {vddd} 210u {vddd} {210u+edge} 0
+ {t_off+0.5u} 0 {t_off+0.5u+edge} {vddd})
RPRESET preset_source det_preset 1k
VPIXRST pixrst_source 0 pwl(0 0 1u {vddd} 510u {vddd} {510u+edge} 0)
RPIXRST pixrst_source pix_rst 1k
VCOLRST colrst_source 0 pwl(0 0 1u {vddd}
+ {t_first+1.0u} {vddd} {t_first+1.0u+edge} 0 {t_first+4.1u} 0 {t_first+4.1u+edge} {vddd}
+ {t_lit+1.0u} {vddd} {t_lit+1.0u+edge} 0 {t_lit+4.1u} 0 {t_lit+4.1u+edge} {vddd})
RCOLRST colrst_source col_rst 1k
VCLAMPON clampon_source 0 pwl(0 0 1u {vddd}
+ {t_first+1.3u} {vddd} {t_first+1.3u+edge} 0 {t_first+5u} 0 {t_first+5u+edge} {vddd}
+ {t_lit+1.3u} {vddd} {t_lit+1.3u+edge} 0 {t_lit+5u} 0 {t_lit+5u+edge} {vddd})
RCLAMPON clampon_source clamp 1k
VSAMPLE sample_source 0 pwl(0 0 1u {vddd}
+ {t_first+3.9u} {vddd} {t_first+3.9u+edge} 0 {t_first+5u} 0 {t_first+5u+edge} {vddd}
+ {t_lit+3.9u} {vddd} {t_lit+3.9u+edge} 0 {t_lit+5u} 0 {t_lit+5u+edge} {vddd})
RSAMPLE sample_source sample 1k
VROWFIRST rowfirst_source 0 pwl(0 0 {t_first+1.4u} 0 {t_first+1.4u+edge} {vddd}
+ {t_first+4.0u} {vddd} {t_first+4.0u+edge} 0)
RROWFIRST rowfirst_source row_first 1k
VROWLIT rowlit_source 0 pwl(0 0 {t_lit+1.4u} 0 {t_lit+1.4u+edge} {vddd}
+ {t_lit+4.0u} {vddd} {t_lit+4.0u+edge} 0)
RROWLIT rowlit_source row_lit 1k
VCOLSEL colsel_source 0 pwl(0 0 {t_first+4.15u} 0 {t_first+4.15u+edge} {vddd}
+ {t_first+4.05u+column_cycles*0.1u} {vddd} {t_first+4.05u+column_cycles*0.1u+edge} 0
+ {t_lit+4.15u} 0 {t_lit+4.15u+edge} {vddd}
+ {t_lit+4.05u+column_cycles*0.1u} {vddd} {t_lit+4.05u+column_cycles*0.1u+edge} 0)
RCOLSEL colsel_source column_select 1k
VLOW low_source 0 0
RROWDARK low_source row_dark 1k

* row drivers, each with the rest of its 640-pixel row
XROWFIRST row_first sel_first sel_first_b vddd vrows 0 lvlshift
XROWLIT row_lit sel_lit sel_lit_b vddd vrows 0 lvlshift
XROWDARK row_dark sel_dark sel_dark_b vddd vrows 0 lvlshift
XRLFIRST sel_first vrst buses vdd 0 row_load
XRLLIT sel_lit vrst buses vdd 0 row_load
XRLDARK sel_dark vrst buses vdd 0 row_load

Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test column_select
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* pixels: the zero-charge reference read in row 0, a pixel at the largest
* photocurrent read in the last row, and a dark pixel that is never read
* P0's preset is held off, because its detector node sits at VRST and a
* preset in readout would lift it by 2.4 V against the floating integration
* node.
Xp0 det0 vgl injl rstl sel_first vdd vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel_lit prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph=0.65n
Xpd detd vgl injl rstl sel_dark prel vrst vdetref col vdd 0 pixel
Xdd detd detcom detector iph=0

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=509

* output line from the column, at the far end, to the next stage
Xline line_in out neighbour others vdd 0 line

* bench-only probe nodes: the current in Rd at the nominal 20 mV bias in nA,
* the corner's Cint in pF, and the readout wait in s
VRDPROBE rd_probe 0 {0.02/10G*1e9}
RRDPROBE rd_probe 0 1Meg
VCINT cint_probe 0 {0.5*cap_carea/1.5e-15}
RCINT cint_probe 0 1Meg
VWAIT wait_probe 0 {readout}
RWAIT wait_probe 0 1Meg

* A first step of 1 us stopped the run at power-up (ff, wcs, 3.6 V, -40 C)
.tran 0.1u {t_lit + 10u} 0 10u

.control
save v(out) v(column_select) v(pix_rst) v(gate_on) v(row_first) v(row_lit) v(vgl)
+ v(xp0.intg) v(xp1.intg) v(xpd.intg) v(det1) v(detd)
+ v(cint_probe) v(rd_probe) v(wait_probe)
run

* integration window at the logic inputs
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
let tint_us = (t_int_end - t_int_start) * 1e6
let wait_ms = v(wait_probe)[0] * 1e3
echo "tint_us = $&tint_us"
echo "wait_ms = $&wait_ms"

* output line at the end of the column's slot in row 0 and in the last row
meas tran t_row_first when v(row_first)=0.5 fall=1
meas tran t_row_lit when v(row_lit)=0.5 fall=1
meas tran t_slot_first when v(column_select)=0.5 fall=1
meas tran t_slot_lit when v(column_select)=0.5 fall=2
let t_read_first = t_slot_first - 2n
let t_read_lit = t_slot_lit - 2n
meas tran vout0 find v(out) at=$&t_read_first
meas tran vout1 find v(out) at=$&t_read_lit
echo "vout0_v = $&vout0"
echo "vout1_v = $&vout1"

* detector current at the nominal 20 mV bias, and Cint of the corner
let extra_na = (10p + 0.1p*(1 - exp(-0.02/0.025865))) * 1e9 + v(rd_probe)[0]
let current1_na = 0.65 + extra_na
let dark_current_na = extra_na
let cint_pf = v(cint_probe)[0]
echo "current1_na = $&current1_na"
echo "dark_current_na = $&dark_current_na"
echo "cint_pf = $&cint_pf"

* integration of P0 and the dark pixel, from just after the reset opens to
* just before the gate line turns off
let t_early = t_int_start + 2u
let t_late = t_int_end - 1u
meas tran p0_early find v(xp0.intg) at=$&t_early
meas tran p0_late find v(xp0.intg) at=$&t_late
meas tran dark_early find v(xpd.intg) at=$&t_early
meas tran dark_late find v(xpd.intg) at=$&t_late
let p0_change_mv = abs(p0_late - p0_early) * 1000
let dark_change_mv = (dark_late - dark_early) * 1000
echo "p0_change_mv = $&p0_change_mv"
echo "dark_change_mv = $&dark_change_mv"

* Integration nodes over the readout, each on its own node: from the start
* of row 0, with the line at its hold level, to the last row's select. The
* hold level's channel current reaches every node whose detector waits at
* VDETREF, so the full-scale and the dark pixel are judged apart.
let t_select = t_row_lit - 2.8u
let t_held = t_row_first - 2.8u
meas tran lit_held find v(xp1.intg) at=$&t_held
meas tran lit_last find v(xp1.intg) at=$&t_select
meas tran dark_held find v(xpd.intg) at=$&t_held
meas tran dark_last find v(xpd.intg) at=$&t_select
meas tran lit_det_v find v(det1) at=$&t_select
meas tran dark_det_v find v(detd) at=$&t_select
meas tran gate_hold_v find v(vgl) at=$&t_held
meas tran gate_last_v find v(vgl) at=$&t_select
let lit_droop_mv = (lit_last - lit_held) * 1000
let dark_droop_mv = (dark_last - dark_held) * 1000
let droop_pct = max(abs(lit_droop_mv), abs(dark_droop_mv)) / 1950 * 100
echo "lit_droop_mv = $&lit_droop_mv"
echo "dark_droop_mv = $&dark_droop_mv"
echo "droop_pct = $&droop_pct"
echo "gate_hold_v = $&gate_hold_v"
echo "gate_last_v = $&gate_last_v"
.endc
.end
