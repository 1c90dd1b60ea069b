* comread last row of the array, a pixel pair

.include circuits/column.spice
.include circuits/pixel.spice
.include circuits/dibias.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include benches/detector.spice
.include benches/array.spice

.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* Time from the gate line's turn-off to the start of the last row. The
* array's readout sets it: 511 rows of 68.2 us with four clocks a group.
.param readout=34.9m

* frame events in the sequencer's order: gate line on at 10 us, preset off
* at 210 us, reset off at 510 us, gate line off at 2010 us and the preset
* back on 0.5 us later
.param t_off=2010u
.param t_dark={t_off + readout - 5u}
.param t_lit={t_off + readout}

* row events of the last two rows, in 100 ns clocks from each row's start:
* col_rst off 10, clamp off 13, select on 14, sample off 39, select off 40,
* col_rst on 41, and clamp and sample on again at the next row's start
.param edge=2n

VTEST vtest_source 0 0
RTEST vtest_source vtest 100
VTESTEN testen_source 0 0
RTESTEN testen_source test 1k

VGATE gate_source 0 pwl(0 0 10u 0 {10u+edge} {vddd} {t_off} {vddd} {t_off+edge} 0)
RGATE gate_source gate_on 1k
VPRESET preset_source 0 pwl(0 0 1u {vddd} 210u {vddd} {210u+edge} 0
+ {t_off+0.5u} 0 {t_off+0.5u+edge} {vddd})
RPRESET preset_source det_preset 1k
VPIXRST pixrst_source 0 pwl(0 0 1u {vddd} 510u {vddd} {510u+edge} 0)
RPIXRST pixrst_source pix_rst 1k
VCOLRST colrst_source 0 pwl(0 0 1u {vddd}
+ {t_dark+1.0u} {vddd} {t_dark+1.0u+edge} 0 {t_dark+4.1u} 0 {t_dark+4.1u+edge} {vddd}
+ {t_lit+1.0u} {vddd} {t_lit+1.0u+edge} 0 {t_lit+4.1u} 0 {t_lit+4.1u+edge} {vddd})
RCOLRST colrst_source col_rst 1k
VCLAMPON clampon_source 0 pwl(0 0 1u {vddd}
+ {t_dark+1.3u} {vddd} {t_dark+1.3u+edge} 0 {t_lit} 0 {t_lit+edge} {vddd}
+ {t_lit+1.3u} {vddd} {t_lit+1.3u+edge} 0 {t_lit+5u} 0 {t_lit+5u+edge} {vddd})
RCLAMPON clampon_source clamp 1k
VSAMPLE sample_source 0 pwl(0 0 1u {vddd}
+ {t_dark+3.9u} {vddd} {t_dark+3.9u+edge} 0 {t_lit} 0 {t_lit+edge} {vddd}
+ {t_lit+3.9u} {vddd} {t_lit+3.9u+edge} 0 {t_lit+5u} 0 {t_lit+5u+edge} {vddd})
RSAMPLE sample_source sample 1k
VROWDARK rowdark_source 0 pwl(0 0 {t_dark+1.4u} 0 {t_dark+1.4u+edge} {vddd}
+ {t_dark+4.0u} {vddd} {t_dark+4.0u+edge} 0)
RROWDARK rowdark_source row_dark 1k
VROWLIT rowlit_source 0 pwl(0 0 {t_lit+1.4u} 0 {t_lit+1.4u+edge} {vddd}
+ {t_lit+4.0u} {vddd} {t_lit+4.0u+edge} 0)
RROWLIT rowlit_source row_lit 1k

* row drivers, each with the rest of its 640-pixel row
XROWDARK row_dark sel_dark sel_dark_b vddd vrows 0 lvlshift
XROWLIT row_lit sel_lit sel_lit_b vddd vrows 0 lvlshift
XRLDARK sel_dark vrst buses vdd 0 row_load
XRLLIT sel_lit vrst buses vdd 0 row_load

Xcol vgl rstl prel injl col out pix_rst gate_on det_preset col_rst clamp sample test
+ vdetref vcon vclamp vtest ibdi ibcol ibbuf vdd vddd 0 column

* the zero-charge reference and a pixel at the largest photocurrent
* P0's preset is held off, because its detector node sits at VRST and a
* preset in readout would lift it by 2.4 V against the floating integration
* node.
Xp0 det0 vgl injl rstl sel_dark vdd vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel_lit prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph=0.65n

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=510

* pad and board load
CLOAD out 0 5p

* bench-only probe nodes: the current in Rd at the nominal 20 mV bias in nA,
* the corner's Cint in pF, and the readout wait in s
VRDPROBE rd_probe 0 {0.02/10G*1e9}
RRDPROBE rd_probe 0 1Meg
VCINT cint_probe 0 {0.5*cap_carea/1.5e-15}
RCINT cint_probe 0 1Meg
VWAIT wait_probe 0 {readout}
RWAIT wait_probe 0 1Meg

.tran 1u {t_lit + 10u} 0 10u

.control
save v(out) v(pix_rst) v(gate_on) v(row_dark) v(row_lit) v(xp0.intg) v(xp1.intg) v(det1)
+ v(cint_probe) v(rd_probe) v(wait_probe)
run

* integration window at the logic inputs
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
let tint_us = (t_int_end - t_int_start) * 1e6
let wait_ms = v(wait_probe)[0] * 1e3
echo "tint_us = $&tint_us"
echo "wait_ms = $&wait_ms"

* output in the valid window of each row
meas tran t_row_dark when v(row_dark)=0.5 fall=1
meas tran t_row_lit when v(row_lit)=0.5 fall=1
let t_read_dark = t_row_dark + 0.8u
let t_read_lit = t_row_lit + 0.8u
meas tran vout0 find v(out) at=$&t_read_dark
meas tran vout1 find v(out) at=$&t_read_lit
echo "vout0_v = $&vout0"
echo "vout1_v = $&vout1"

* detector current at the nominal 20 mV bias, and Cint of the corner
let extra_na = (10p + 0.1p*(1 - exp(-0.02/0.025865))) * 1e9 + v(rd_probe)[0]
let current1_na = 0.65 + extra_na
let cint_pf = v(cint_probe)[0]
echo "current1_na = $&current1_na"
echo "cint_pf = $&cint_pf"

* integration nodes from the end of integration to their row select
let t_held = t_int_end + 5u
let t_dark_select = t_row_dark - 2.8u
let t_lit_select = t_row_lit - 2.8u
meas tran dark_held find v(xp0.intg) at=$&t_held
meas tran dark_last find v(xp0.intg) at=$&t_dark_select
meas tran lit_held find v(xp1.intg) at=$&t_held
meas tran lit_last find v(xp1.intg) at=$&t_lit_select
meas tran lit_det_v find v(det1) at=$&t_lit_select
let dark_droop_mv = (dark_last - dark_held) * 1000
let lit_droop_mv = (lit_last - lit_held) * 1000
let signal_droop_pct = (lit_droop_mv - dark_droop_mv) / 1950 * 100
echo "dark_droop_mv = $&dark_droop_mv"
echo "lit_droop_mv = $&lit_droop_mv"
echo "signal_droop_pct = $&signal_droop_pct"
.endc
.end
