* integration node droop over the array's readout

.include circuits/pixel.spice
.include circuits/dibias.spice
.include benches/array.spice
.include benches/detector.spice

* MDI's two halves must carry pre_layout=1, the fitted model's gate overlap
* and so its gate-induced drain leakage, because the extraction's
* pre_layout=0 halves that leakage. scripts/fitted_mdi.tcl runs this deck
* with the extracted pixel set so.

.options method=gear reltol=1e-4

* Time from the gate line's turn-off to the last row, and the length of
* each of the eight resistor segments that set the hold level's offset
.param readout=34.9m hold_length=195u

* supplies and references through their source resistance
VDD vdd_source 0 pwl(0 0 1u {vdd})
RVDD vdd_source vdd 1
VDETREF vdetref_source 0 pwl(0 0 1u 2.60)
RDETREF vdetref_source vdetref 100
VDETCOM detcom_source 0 pwl(0 0 1u 2.62)
RDETCOM detcom_source detcom 100
VRST vrst_source 0 pwl(0 0 1u 0.20)
RRST vrst_source vrst 100
VCON vcon_source 0 pwl(0 0 1u 1.40)
RCON vcon_source col 1k
IBDI ibdi 0 pwl(0 0 1u 100n)
RBDI ibdi 0 10G
IBHOLD ibhold 0 pwl(0 0 1u 1u)
RBHOLD ibhold 0 10G

* one frame at VDD level with 20 ns edges, then the readout with no pixel
* selected: the preset holds the detector nodes from 0.5 us after the gate
* line turns off, and the line goes to its hold level 0.5 us later, as the
* sequencer drives them
VGATE gate_source 0 pwl(0 0 10u 0 10.02u {vdd} 2010u {vdd} 2010.02u 0)
RGATE gate_source gate 1k
VGATEB gateb_source 0 pwl(0 {vdd} 10u {vdd} 10.02u 0 2010u 0 2010.02u {vdd})
RGATEB gateb_source gate_b 1k
VHOLD hold_source 0 pwl(0 0 2011u 0 2011.02u {vdd})
RHOLD hold_source hold 1k
VHOLDB holdb_source 0 pwl(0 {vdd} 2011u {vdd} 2011.02u 0)
RHOLDB holdb_source hold_b 1k
VPREB preb_source 0 pwl(0 0 210u 0 210.02u {vdd} 2010.5u {vdd} 2010.52u 0)
RPREB preb_source pre_b 1k
VRSTON rst_source 0 pwl(0 {vdd} 510u {vdd} 510.02u 0)
RRSTON rst_source rst 1k
VSEL sel_source 0 0
RSEL sel_source sel 1k
VINJ inj_source 0 0
RINJ inj_source inj 100

* a full-scale pixel and a dark pixel, each with the bench detector
Xlit det_lit gate_line inj rst sel pre_b vrst vdetref col vdd 0 pixel
Xdetector det_lit detcom detector iph=0.65n
Xdark det_dark gate_line inj rst sel pre_b vrst vdetref col vdd 0 pixel
Xdark_detector det_dark detcom detector iph=0

* replica bias and the rest of the array
Xbias vdetref vdetref ibdi ibhold gate gate_b hold hold_b gate_line vdd 0 dibias
+ hold_length={hold_length}
Xarray gate_line rst pre_b inj col vdetref vrst vdd 0 array_load pixels=510

* bench-only probe of the readout time in s
VWAIT wait_probe 0 {readout}
RWAIT wait_probe 0 1Meg

.tran 2u {2020u + readout}

.control
save v(xlit.intg) v(xdark.intg) v(gate) v(det_lit) v(det_dark) v(gate_line) v(ibdi) v(wait_probe)
run

* integration nodes from row 0, after the 50 us settle phase, to the last row
meas tran t_end when v(gate)=1.5 fall=1
let t_first = t_end + 50u
let t_last = t_end + v(wait_probe)[0]
meas tran lit_first find v(xlit.intg) at=$&t_first
meas tran lit_last find v(xlit.intg) at=$&t_last
meas tran dark_first find v(xdark.intg) at=$&t_first
meas tran dark_last find v(xdark.intg) at=$&t_last
meas tran lit_det_v find v(det_lit) at=$&t_last
meas tran dark_det_v find v(det_dark) at=$&t_last
meas tran gate_level find v(gate_line) at=$&t_first
meas tran replica_gate find v(ibdi) at=$&t_first
let lit_droop_mv = (lit_last - lit_first) * 1000
let dark_droop_mv = (dark_last - dark_first) * 1000
let droop_pct = max(abs(lit_droop_mv), abs(dark_droop_mv)) / 1950 * 100
let hold_offset_mv = (gate_level - replica_gate) * 1000
let readout_ms = v(wait_probe)[0] * 1000
echo "readout_ms = $&readout_ms"
echo "lit_intg_v = $&lit_first"
echo "hold_offset_mv = $&hold_offset_mv"
echo "lit_droop_mv = $&lit_droop_mv"
echo "dark_droop_mv = $&dark_droop_mv"
echo "droop_pct = $&droop_pct"
.endc
.end
