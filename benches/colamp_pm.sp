colamp loop gain, reset and transfer
.param transfer=0
.param inject_v=1 inject_i=0

* supply and bias
Vsupply vdd 0 {vdd}
Ibcol vdd ibcol 2u

* reference levels through source resistors
Vcon_src vcon_src 0 1.40
Rcon vcon_src vcon 1k
Vclamp_src vclamp_src 0 1.50
Rclamp vclamp_src vclamp 1k
Vrst_src vrst_src 0 0.20
Rrst vrst_src vrst 1k
Vdetref_src vdetref_src 0 2.60
Rdetref vdetref_src vdetref 1k

* control levels, reset or transfer
* The unselected pixel is held in reset, so its integration node has a DC level.
Vcolrst colrst_src 0 {vdd*(1-transfer)}
Rcolrst colrst_src colrst 1k
Vcolrstb colrstb_src 0 {vdd*transfer}
Rcolrstb colrstb_src colrstb 1k
Vclampon clampon_src 0 {vdd*(1-transfer)}
Rclampon clampon_src clampon 1k
Vclampb clampb_src 0 {vdd*transfer}
Rclampb clampb_src clampb 1k
Vsample sample_src 0 {vdd}
Rsample sample_src sample 1k
Vsampleb sampleb_src 0 0
Rsampleb sampleb_src sampleb 1k
Vsel sel_src 0 {vdd*transfer}
Rsel sel_src sel 1k
Vgate gate_src 0 {vdd}
Rgate gate_src gate 1k
Vpixrst pixrst_src 0 {vdd*(1-transfer)}
Rpixrst pixrst_src pixrst 1k
Vpreb preb_src 0 {vdd}
Rpreb preb_src preb 1k

* amplifier, broken between COL and FB
Xamp col fb out vcon colrst colrstb ibcol vdd 0 colamp

* injection: voltage in series toward FB, current into the node between the sense sources
Vsense_col inj col 0
Vinject fb inj dc 0 ac {inject_v}
Iinject 0 inj dc 0 ac {inject_i}

* column bus and one pixel on it
Xpixel vdetref gate 0 pixrst sel preb vrst vdetref col vdd 0 pixel
Xwire_col col 0 cparasitic c=2p
Xwire_out out 0 cparasitic c=20f

* CDS as load
Xcds out h vclamp clampon clampb sample sampleb vdd 0 cds

* Analysis aids for transfer, open across the band and noiseless. They give
* COL and x/H a DC path, and in reset they sit across closed switches. They
* resonate near 7 Hz, so the low-frequency loop gain is read from 20 to 200 Hz.
Laid_col col out 1G
Laid_hold h vclamp 1G

.control
set noaskquit

* reset configuration
op
let reset_out = v(out)
let reset_h = v(h)
echo "reset_out_v = $&reset_out"
echo "reset_h_v = $&reset_h"
ac dec 20 1 1G
set tv_plot = $curplot
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 1 1G
let tv = -{$tv_plot}.v(inj)/{$tv_plot}.v(fb)
let ti = i(vsense_col)/(-i(vinject))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac reset_ugf when loop_db=0 fall=1
meas ac reset_phase find loop_deg at=reset_ugf
meas ac reset_low_db max loop_db from=20 to=200
let pm_reset = 180 + reset_phase
let ugf_reset = reset_ugf/1e6
echo "pm_reset_deg = $&pm_reset"
echo "ugf_reset_mhz = $&ugf_reset"
echo "loop_dc_reset_db = $&reset_low_db"

* transfer configuration
alterparam transfer=1
alterparam inject_v=1
alterparam inject_i=0
reset
op
let transfer_out = v(out)
let transfer_h = v(h)
let op_off = abs(v(out) - v(vcon)) gt 0.01 or abs(v(h) - v(vclamp)) gt 0.01
if op_off
  set transfer_op_off
end
echo "transfer_out_v = $&transfer_out"
echo "transfer_h_v = $&transfer_h"
ac dec 20 1 1G
set tv_plot = $curplot
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 1 1G
let tv = -{$tv_plot}.v(inj)/{$tv_plot}.v(fb)
let ti = i(vsense_col)/(-i(vinject))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac transfer_ugf when loop_db=0 fall=1
meas ac transfer_phase find loop_deg at=transfer_ugf
meas ac transfer_low_db max loop_db from=20 to=200
let pm_transfer = 180 + transfer_phase
let ugf_transfer = transfer_ugf/1e6
if $?transfer_op_off
  echo "transfer operating point is off, so its phase margin is not reported"
else
  echo "pm_transfer_deg = $&pm_transfer"
end
echo "ugf_transfer_mhz = $&ugf_transfer"
echo "loop_dc_transfer_db = $&transfer_low_db"
.endc
.end
