* comread pixel integration, model parameters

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

* phase controls with the sequencer's frame timing and real edges: gate line
* and preset on at 10 us, preset off at 210 us, reset off at 510 us, gate
* line off at 2010 us. The readout stays in reset, and no row is selected.
VGATE gate_source 0 pwl(0 0 10u 0 10.002u {vddd} 2010u {vddd} 2010.002u 0)
RGATE gate_source gate_on 1k
VPRESET preset_source 0 pwl(0 0 10u 0 10.002u {vddd} 210u {vddd} 210.002u 0)
RPRESET preset_source det_preset 1k
VPIXRST pixrst_source 0 pwl(0 0 1u {vddd} 510u {vddd} 510.002u 0)
RPIXRST pixrst_source pix_rst 1k
VHIGH high_source 0 pwl(0 0 1u {vddd})
RCOLRST high_source col_rst 1k
RCLAMPON high_source clamp 1k
RSAMPLE high_source sample 1k
VLOW low_source 0 0
RTESTEN low_source test 1k
RROW low_source row 1k
VTEST vtest_source 0 0
RTEST vtest_source vtest 100

* row select low for every pixel
XROW row sel sel_b vddd vrows 0 lvlshift

Xcol vgl rstl prel injl col out pix_rst gate_on det_preset col_rst clamp sample test
+ vdetref vcon vclamp vtest ibdi ibcol ibbuf vdd vddd 0 column

* pixels: P0 with no detector, P1 to P3 lit as in the frame
Xp0 det0 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd1 det1 detcom detector iph=0.2n
Xp2 det2 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd2 det2 detcom detector iph=0.425n
Xp3 det3 vgl injl rstl sel prel vrst vdetref col vdd 0 pixel
Xd3 det3 detcom detector iph=0.65n

Xarray vgl vdetref vrst vdd 0 array_load
CLOAD out 0 5p

.control
save v(pix_rst) v(gate_on) v(detcom) v(det1) v(det2) v(det3) v(xp0.intg) v(xp1.intg) v(xp2.intg) v(xp3.intg)
tran 1u 2030u

* integration window at the logic inputs
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
let tint_us = (t_int_end - t_int_start) * 1e6
echo "tint_us = $&tint_us"

* integration node at the start, before and after the gate line turns off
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

* detector bias over the integration, DETCOM less DET
let bias1_wave = v(detcom) - v(det1)
let bias2_wave = v(detcom) - v(det2)
let bias3_wave = v(detcom) - v(det3)
meas tran bias1 avg bias1_wave from=$&t_start to=$&t_before
meas tran bias2 avg bias2_wave from=$&t_start to=$&t_before
meas tran bias3 avg bias3_wave from=$&t_start to=$&t_before
let detector_bias1_mv = bias1 * 1000
let detector_bias2_mv = bias2 * 1000
let detector_bias3_mv = bias3 * 1000
echo "detector_bias1_mv = $&detector_bias1_mv"
echo "detector_bias2_mv = $&detector_bias2_mv"
echo "detector_bias3_mv = $&detector_bias3_mv"

* detector currents at the nominal 20 mV bias: photo, dark, Rd and diode
let extra_na = (10p + 0.1p*(1 - exp(-0.02/0.025865)) + 0.02/10G) * 1e9
let current1_na = 0.2 + extra_na
let current2_na = 0.425 + extra_na
let current3_na = 0.65 + extra_na
echo "current1_na = $&current1_na"
echo "current2_na = $&current2_na"
echo "current3_na = $&current3_na"
.endc
.end
