* comread frame, five pixels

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

* logic inputs with real edges
VINT int_source 0 pwl(0 0 10u 0 10.005u {vddd} 2010u {vddd} 2010.005u 0)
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
VGUARD3 guard3 0 pulse(0 1 510u 8n 8n 8n 32n 25)
RGUARD3 guard3 0 1Meg
VGUARD4 guard4 0 pulse(0 1 2009.9u 8n 8n 8n 32n 80)
RGUARD4 guard4 0 1Meg
VGUARD5 guard5 0 pulse(0 1 2059.9u 8n 8n 8n 32n 820)
RGUARD5 guard5 0 1Meg

* sequencer in co-simulation
Xseq int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample
+ row0 row1 row2 row3 row4 overrun selt0 selt1 selb0 selb1 vddd 0 sequencer

* row drivers, each with the rest of its 640-pixel row
XROW0 row0 sel0 sel0_b vddd vrows 0 lvlshift
XROW1 row1 sel1 sel1_b vddd vrows 0 lvlshift
XROW2 row2 sel2 sel2_b vddd vrows 0 lvlshift
XROW3 row3 sel3 sel3_b vddd vrows 0 lvlshift
XROW4 row4 sel4 sel4_b vddd vrows 0 lvlshift
XRL0 sel0 vrst buses vdd 0 row_load
XRL1 sel1 vrst buses vdd 0 row_load
XRL2 sel2 vrst buses vdd 0 row_load
XRL3 sel3 vrst buses vdd 0 row_load
XRL4 sel4 vrst buses vdd 0 row_load

Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test selt0
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* pixels: P0 zero-charge reference, P1 to P3 lit, P4 at full scale
* P0's preset is held off, because its detector node sits at VRST and a
* preset in readout would lift it by 2.4 V against the floating integration
* node.
Xp0 det0 vgl injl rstl sel0 vdd vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel1 prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph={p1_photo} rd={detector_rd} cd={detector_cd}
Xp2 det2 vgl injl rstl sel2 prel vrst vdetref col vdd 0 pixel
Xd2 det2 detcom detector iph=0.425n rd={detector_rd} cd={detector_cd}
Xp3 det3 vgl injl rstl sel3 prel vrst vdetref col vdd 0 pixel
Xd3 det3 detcom detector iph=0.65n rd={detector_rd} cd={detector_cd}
Xp4 det4 vgl injl rstl sel4 prel vrst vdetref col vdd 0 pixel
Xd4 det4 detcom detector iph=0 rd={detector_rd} cd={detector_cd}

* a dark pixel, never read: the bench detector with no light
VLOW low_source 0 0
RROWDARK low_source row_dark 1k
XROWDARK row_dark sel_dark sel_dark_b vddd vrows 0 lvlshift
XRLDARK sel_dark vrst buses vdd 0 row_load
Xpd detd vgl injl rstl sel_dark prel vrst vdetref col vdd 0 pixel
Xdd detd detcom detector iph=0 rd={detector_rd} cd={detector_cd}

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=506

* Cint probes, off the column: A's reset is closed and B's open, and both
* reset levels ramp by 50 mV in the first microseconds. The difference of
* their currents is the integration node's capacitance without the reset
* line's own, and it sets P4's photocurrent before the frame starts.
VPROBEA probea_source 0 pwl(0 0 1u 0.2 2u 0.2 7u 0.25)
RPROBEA probea_source probe_rsta 100
VPROBEB probeb_source 0 pwl(0 0 1u 0.2 2u 0.2 7u 0.25)
RPROBEB probeb_source probe_rstb 100
RPROBEON vdd probe_on 1k
RPROBEOFF probe_off 0 1k
RPROBEGATE vdd probe_gate 1k
RPROBELOW probe_low 0 1k
Xcint_a probe_deta probe_gate probe_low probe_on probe_low vdd probe_rsta vdetref vcon vdd 0 pixel
RDETA probe_deta vrst 1Meg
Xcint_b probe_detb probe_gate probe_low probe_off probe_low vdd probe_rstb vdetref vcon vdd 0 pixel
RDETB probe_detb vrst 1Meg

* output line from the column, in group 0 at the far end, to the next stage
* Group 1's select is one of the line's open selects.
Xline line_in out neighbour others vdd 0 line

* detector shunt resistance and capacitance, swept by the detector target,
* and P1's photocurrent, swept by the low-light target
.param detector_rd=10G detector_cd=0.3p p1_photo=0.2n

* bench-only probe nodes: the current in Rd at the nominal 20 mV bias in nA,
* P1's photocurrent in nA, and the corner's Cint in pF
VRDPROBE rd_probe 0 {0.02/detector_rd*1e9}
RRDPROBE rd_probe 0 1Meg
VP1PROBE p1_probe 0 {p1_photo*1e9}
RP1PROBE p1_probe 0 1Meg
VCINT cint_probe 0 {0.5*cap_carea/1.5e-15}
RCINT cint_probe 0 1Meg

.control
save v(out) v(selt0) v(int) v(pix_rst) v(gate_on) v(row0) v(row1) v(row2) v(row3) v(row4)
+ v(xp0.intg) v(xp1.intg) v(xp2.intg) v(xp3.intg) v(xp4.intg) v(xpd.intg) v(det1) v(det2) v(det3) v(det4)
+ v(xcol.amp_out) v(xcol.xoutput.hold) v(vgl) v(det_preset) v(cint_probe) v(rd_probe) v(p1_probe) v(vdd_source) v(vddd_source) v(vdetref_source)
+ v(vcon_source) v(vclamp_source) v(vrst_source)
+ i(vdd) i(vddd) i(vdetref) i(vcon) i(vclamp) i(vrst) i(vtest) i(vprobea) i(vprobeb)

* Stop before the frame, measure Cint, and light P4 for 1.95 V on it over
* the nominal 1.5 ms, less the dark, Rd and diode currents at the nominal
* bias. The probes' ramp current is about 5 nA. ngspice reports the stop as
* a pause, and at some corners as too many iterations; either way resume
* goes on from the last accepted point, and P4 integrates its 1.95 V.
stop when time > 9u
tran 1u 2090u
meas tran probe_a avg i(vprobea) from=3u to=7u
meas tran probe_b avg i(vprobeb) from=3u to=7u
let cint_measured = (probe_b - probe_a) / (0.05 / 5u)
let extra_na = (10p + 0.1p*(1 - exp(-0.02/0.025865))) * 1e9 + v(rd_probe)[0]
let current4_na = 1.95 * cint_measured / 1.5m * 1e9
let photo4 = (current4_na - extra_na) * 1e-9
alter @i.xd4.iphoto[pwl] = [ 0 0 1e-6 $&photo4 ]
delete all
resume

wrdata frame_out.dat v(out) v(xcol.amp_out)

* phase edges from the sequencer
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
meas tran t_row0 when v(row0)=0.5 fall=1 td=5u
meas tran t_row1 when v(row1)=0.5 fall=1 td=5u
meas tran t_row2 when v(row2)=0.5 fall=1 td=5u
meas tran t_row3 when v(row3)=0.5 fall=1 td=5u
meas tran t_row4 when v(row4)=0.5 fall=1 td=5u
let tint = t_int_end - t_int_start
let tint_us = tint * 1e6
echo "tint_us = $&tint_us"

* output line at the end of the column's slot in each row, just before its
* select opens
meas tran t_slot0 when v(selt0)=0.5 fall=1 td=$&t_row0
meas tran t_slot1 when v(selt0)=0.5 fall=1 td=$&t_row1
meas tran t_slot2 when v(selt0)=0.5 fall=1 td=$&t_row2
meas tran t_slot3 when v(selt0)=0.5 fall=1 td=$&t_row3
meas tran t_slot4 when v(selt0)=0.5 fall=1 td=$&t_row4
let t_read0 = t_slot0 - 2n
let t_read1 = t_slot1 - 2n
let t_read2 = t_slot2 - 2n
let t_read3 = t_slot3 - 2n
let t_read4 = t_slot4 - 2n
meas tran vout0 find v(out) at=$&t_read0
meas tran vout1 find v(out) at=$&t_read1
meas tran vout2 find v(out) at=$&t_read2
meas tran vout3 find v(out) at=$&t_read3
meas tran vout4 find v(out) at=$&t_read4

* detector currents at the nominal 20 mV bias: photo, dark, Rd and diode
let current1_na = v(p1_probe)[0] + extra_na
let dark_current_na = extra_na
let current2_na = 0.425 + extra_na
let current3_na = 0.65 + extra_na
let cint_pf = v(cint_probe)[0]
let cint_measured_pf = cint_measured * 1e12
echo "cint_pf = $&cint_pf"
echo "cint_measured_pf = $&cint_measured_pf"
echo "current1_na = $&current1_na"
echo "current2_na = $&current2_na"
echo "current3_na = $&current3_na"
echo "current4_na = $&current4_na"
echo "dark_current_na = $&dark_current_na"
echo "vout0_v = $&vout0"
echo "vout1_v = $&vout1"
echo "vout2_v = $&vout2"
echo "vout3_v = $&vout3"
echo "vout4_v = $&vout4"

* headroom and zero-charge reference
let t_readout_end = t_slot4 + 1u
let t_early = t_int_start + 2u
let t_late = t_int_end - 1u
meas tran colamp_min_v min v(xcol.amp_out) from=$&t_int_end to=$&t_readout_end
meas tran colamp_max_v max v(xcol.amp_out) from=$&t_int_end to=$&t_readout_end
meas tran intg3 find v(xp3.intg) at=$&t_late
meas tran intg4 find v(xp4.intg) at=$&t_late
let intg_max_v = max(intg3, intg4)
let vsd1_wave = v(det1) - v(xp1.intg)
let vsd2_wave = v(det2) - v(xp2.intg)
let vsd3_wave = v(det3) - v(xp3.intg)
let vsd4_wave = v(det4) - v(xp4.intg)
meas tran vsd1 find vsd1_wave at=$&t_late
meas tran vsd2 find vsd2_wave at=$&t_late
meas tran vsd3 find vsd3_wave at=$&t_late
meas tran vsd4 find vsd4_wave at=$&t_late
let mdi_vsd_min_v = min(min(vsd1, vsd2), min(vsd3, vsd4))

* the full span at the pixel, the amplifier and the buffer input, from P4:
* its integration node and MDI late in integration, the amplifier as the
* sample opens, and the held level in the valid window
let t_sample4 = t_row4 - 0.2u
meas tran p4_colamp_v find v(xcol.amp_out) at=$&t_sample4
meas tran p4_hold_v find v(xcol.xoutput.hold) at=$&t_read4
meas tran p0_early find v(xp0.intg) at=$&t_early
meas tran p0_late find v(xp0.intg) at=$&t_late
meas tran dark_early find v(xpd.intg) at=$&t_early
meas tran dark_late find v(xpd.intg) at=$&t_late
let p0_change_mv = abs(p0_late - p0_early) * 1000
let dark_change_mv = (dark_late - dark_early) * 1000
echo "colamp_min_v = $&colamp_min_v"
echo "colamp_max_v = $&colamp_max_v"
echo "intg_max_v = $&intg_max_v"
echo "mdi_vsd_min_v = $&mdi_vsd_min_v"
echo "p4_intg_v = $&intg4"
echo "p4_mdi_vsd_v = $&vsd4"
echo "p4_colamp_v = $&p4_colamp_v"
echo "p4_hold_v = $&p4_hold_v"
echo "p0_change_mv = $&p0_change_mv"
echo "dark_change_mv = $&dark_change_mv"

* gate line as the preset opens against its level late in integration,
* taken 0.1 us before the release, whose edge kicks the line through the
* preset line's coupling
meas tran t_preset_end when v(det_preset)=0.5 fall=1 td=5u
let t_before_release = t_preset_end - 0.1u
meas tran vg_release find v(vgl) at=$&t_before_release
meas tran vg_late find v(vgl) at=$&t_late
let gate_line_error_mv = (vg_release - vg_late) * 1000
echo "gate_line_error_mv = $&gate_line_error_mv"

* power of the column over the frame, supplies and bias inputs
let supply_power = -(v(vdd_source)*i(vdd) + v(vddd_source)*i(vddd) + v(vdetref_source)*i(vdetref) + v(vcon_source)*i(vcon) + v(vclamp_source)*i(vclamp) + v(vrst_source)*i(vrst))
meas tran power_avg avg supply_power from=10u to=$&t_readout_end
let power_uw = power_avg * 1e6
echo "power_uw = $&power_uw"
.endc
.end
