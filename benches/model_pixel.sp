* comread pixel integration, model parameters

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

.options method=gear reltol=1e-4 klu

.include benches/supplies.spice

* The calibration currents current1 to current8 and the check currents
* check1 to check4 (A, detector current at the nominal 20 mV bias) are .param
* lines that scripts/model.tcl writes into its copy of this deck, scaled with
* the corner's Cint. The deck has no defaults, so a copy without them stops
* with an error.

* dark, Rd and diode current at the nominal bias, which the detector adds
.param detector_extra = {10p + 0.1p*(1 - exp(-0.02/0.025865)) + 0.02/10G}

* phase controls with the sequencer's frame timing and real edges: preset on
* from power-up, gate line on at 10 us, preset off at 210 us, reset off at
* 510 us, gate line off at 2010 us, preset back on 0.5 us later and the line
* handed to its hold level 1 us after it turned off. The readout stays in
* reset, and no row is selected.
VGATE gate_source 0 pwl(0 0 10u 0 10.002u {vddd} 2010u {vddd} 2010.002u 0)
RGATE gate_source gate_on 1k
VHOLD hold_source 0 pwl(0 0 2011u 0 2011.002u {vddd})
RHOLD hold_source gate_hold 1k
VPRESET preset_source 0 pwl(0 0 1u {vddd} 210u {vddd} 210.002u 0 2010.5u 0 2010.502u {vddd})
RPRESET preset_source det_preset 1k
VPIXRST pixrst_source 0 pwl(0 0 1u {vddd} 510u {vddd} 510.002u 0)
RPIXRST pixrst_source pix_rst 1k
VHIGH high_source 0 pwl(0 0 1u {vddd})
RCOLRST high_source col_rst 1k
RCLAMPON high_source clamp 1k
RSAMPLE high_source sample 1k
VLOW low_source 0 0
RTESTEN low_source test 1k
RCOLSEL low_source column_select 1k
RROW low_source row 1k
VTEST vtest_source 0 0
RTEST vtest_source vtest 100

* row select low for every pixel
XROW row sel sel_b vddd vrows 0 lvlshift

Xcol vgl rstl prel injl col line_in pix_rst gate_on gate_hold det_preset col_rst clamp sample test column_select
+ vdetref vcon vclamp vtest ibdi ibhold ibcol ibbuf vdd vddd 0 column

* pixels: P0 with no detector, P1 to P8 lit at the calibration currents
* P0's preset is held off as in the frame, where its return in readout would
* lift the detector node from VRST by 2.4 V and kick the integration node.
Xp0 det0 vgl injl rstl sel vdd vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph={current1 - detector_extra}
Xp2 det2 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd2 det2 detcom detector iph={current2 - detector_extra}
Xp3 det3 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd3 det3 detcom detector iph={current3 - detector_extra}
Xp4 det4 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd4 det4 detcom detector iph={current4 - detector_extra}
Xp5 det5 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd5 det5 detcom detector iph={current5 - detector_extra}
Xp6 det6 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd6 det6 detcom detector iph={current6 - detector_extra}
Xp7 det7 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd7 det7 detcom detector iph={current7 - detector_extra}
Xp8 det8 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd8 det8 detcom detector iph={current8 - detector_extra}

* check pixels P9 to P12, each in the middle of a calibration segment
Xp9 det9 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd9 det9 detcom detector iph={check1 - detector_extra}
Xp10 det10 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd10 det10 detcom detector iph={check2 - detector_extra}
Xp11 det11 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd11 det11 detcom detector iph={check3 - detector_extra}
Xp12 det12 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd12 det12 detcom detector iph={check4 - detector_extra}

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd 0 array_load pixels=499
Xline line_in out neighbour others vdd 0 line

.control
save v(pix_rst) v(gate_on) v(detcom) v(xp0.intg)
+ v(det1) v(det2) v(det3) v(det4) v(det5) v(det6) v(det7) v(det8)
+ v(xp1.intg) v(xp2.intg) v(xp3.intg) v(xp4.intg) v(xp5.intg) v(xp6.intg) v(xp7.intg) v(xp8.intg)
+ v(xp9.intg) v(xp10.intg) v(xp11.intg) v(xp12.intg)
tran 1u 2030u

* integration window at the logic inputs
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
let tint_us = (t_int_end - t_int_start) * 1e6
echo "tint_us = $&tint_us"

* integration node at the start, before the gate line turns off, and
* after it and the preset's return
let t_start = t_int_start + 5u
let t_before = t_int_end - 0.5u
let t_after = t_int_end + 10u
meas tran v_reset_v find v(xp0.intg) at=$&t_start
meas tran before0_v find v(xp0.intg) at=$&t_before
meas tran after0_v find v(xp0.intg) at=$&t_after
meas tran before1_v find v(xp1.intg) at=$&t_before
meas tran after1_v find v(xp1.intg) at=$&t_after
meas tran before2_v find v(xp2.intg) at=$&t_before
meas tran after2_v find v(xp2.intg) at=$&t_after
meas tran before3_v find v(xp3.intg) at=$&t_before
meas tran after3_v find v(xp3.intg) at=$&t_after
meas tran before4_v find v(xp4.intg) at=$&t_before
meas tran after4_v find v(xp4.intg) at=$&t_after
meas tran before5_v find v(xp5.intg) at=$&t_before
meas tran after5_v find v(xp5.intg) at=$&t_after
meas tran before6_v find v(xp6.intg) at=$&t_before
meas tran after6_v find v(xp6.intg) at=$&t_after
meas tran before7_v find v(xp7.intg) at=$&t_before
meas tran after7_v find v(xp7.intg) at=$&t_after
meas tran before8_v find v(xp8.intg) at=$&t_before
meas tran after8_v find v(xp8.intg) at=$&t_after
meas tran check1_v find v(xp9.intg) at=$&t_after
meas tran check2_v find v(xp10.intg) at=$&t_after
meas tran check3_v find v(xp11.intg) at=$&t_after
meas tran check4_v find v(xp12.intg) at=$&t_after

* detector bias over the integration, DETCOM less DET
let bias1_wave = v(detcom) - v(det1)
let bias2_wave = v(detcom) - v(det2)
let bias3_wave = v(detcom) - v(det3)
let bias4_wave = v(detcom) - v(det4)
let bias5_wave = v(detcom) - v(det5)
let bias6_wave = v(detcom) - v(det6)
let bias7_wave = v(detcom) - v(det7)
let bias8_wave = v(detcom) - v(det8)
meas tran bias1 avg bias1_wave from=$&t_start to=$&t_before
meas tran bias2 avg bias2_wave from=$&t_start to=$&t_before
meas tran bias3 avg bias3_wave from=$&t_start to=$&t_before
meas tran bias4 avg bias4_wave from=$&t_start to=$&t_before
meas tran bias5 avg bias5_wave from=$&t_start to=$&t_before
meas tran bias6 avg bias6_wave from=$&t_start to=$&t_before
meas tran bias7 avg bias7_wave from=$&t_start to=$&t_before
meas tran bias8 avg bias8_wave from=$&t_start to=$&t_before
let detector_bias1_mv = bias1 * 1000
let detector_bias2_mv = bias2 * 1000
let detector_bias3_mv = bias3 * 1000
let detector_bias4_mv = bias4 * 1000
let detector_bias5_mv = bias5 * 1000
let detector_bias6_mv = bias6 * 1000
let detector_bias7_mv = bias7 * 1000
let detector_bias8_mv = bias8 * 1000
echo "detector_bias1_mv = $&detector_bias1_mv"
echo "detector_bias2_mv = $&detector_bias2_mv"
echo "detector_bias3_mv = $&detector_bias3_mv"
echo "detector_bias4_mv = $&detector_bias4_mv"
echo "detector_bias5_mv = $&detector_bias5_mv"
echo "detector_bias6_mv = $&detector_bias6_mv"
echo "detector_bias7_mv = $&detector_bias7_mv"
echo "detector_bias8_mv = $&detector_bias8_mv"
.endc
.end
