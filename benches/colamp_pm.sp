* colamp loop gain, reset and transfer

.include circuits/colamp.spice
.include circuits/pixel.spice
.include circuits/cds.spice
.param transfer=0
.param inject_v=1 inject_i=0

* Supply the amplifier and its bias
Vsupply vdd 0 {vdd}
Ibcol vdd ibcol 2u

* Feed the reference levels through source resistors
Vcon_src vcon_src 0 1.40
Rcon vcon_src vcon 1k
Vclamp_src vclamp_src 0 1.50
Rclamp vclamp_src vclamp 1k
Vrst_src vrst_src 0 0.20
Rrst vrst_src vrst 1k
Vdetref_src vdetref_src 0 2.60
Rdetref vdetref_src vdetref 1k

* Drive the controls for reset or transfer
* In reset the unselected pixel is held in its own reset, so that its
* integration node has a DC level.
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

* Break the loop between COL and FB
Xamp col fb out vcon colrst colrstb ibcol vdd 0 colamp

* Inject a voltage toward FB, or a current between the sense sources
Vsense_col inj col 0
Vinject fb inj dc 0 ac {inject_v}
Iinject 0 inj dc 0 ac {inject_i}

* Load COL with the bus and one pixel
Xpixel vdetref gate 0 pixrst sel preb vrst vdetref col vdd 0 pixel
Xwire_col col 0 cparasitic c=2p
Xwire_out out 0 cparasitic c=20f

* Load OUT with the CDS block
Xcds out h vclamp clampon clampb sample sampleb vdd 0 cds

* Analysis aids for transfer, open across the band and noiseless. They give
* COL and x/H a DC path, and in reset they sit across closed switches. They
* resonate near 7 Hz, so the sweeps start at 100 Hz.
Laid_col col out 1G
Laid_hold h vclamp 1G

.save v(inj) v(fb) v(out) v(h) v(vcon) v(vclamp) i(vsense_col) i(vinject)

.control
* Measure the reset loop
op
let reset_out = v(out)
let reset_h = v(h)
echo "reset_out_v = $&reset_out"
echo "reset_h_v = $&reset_h"
ac dec 20 100 1G
set tv_plot = $curplot
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100 1G
let tv = -{$tv_plot}.v(inj)/{$tv_plot}.v(fb)
let ti = i(vsense_col)/(-i(vinject))
wrdata loop_reset.dat tv ti

* Check the transfer operating point
alterparam transfer=1
alterparam inject_v=1
alterparam inject_i=0
reset
op
let transfer_out = v(out)
let transfer_h = v(h)
echo "transfer_out_v = $&transfer_out"
echo "transfer_h_v = $&transfer_h"
let op_off = abs(v(out) - v(vcon)) gt 0.01 or abs(v(h) - v(vclamp)) gt 0.01
if op_off
  set transfer_op_off
end

* Measure the transfer loop
ac dec 20 100 1G
set tv_plot = $curplot
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100 1G
let tv = -{$tv_plot}.v(inj)/{$tv_plot}.v(fb)
let ti = i(vsense_col)/(-i(vinject))
if $?transfer_op_off
  echo "transfer operating point is off, so its loop gain is not written"
else
  wrdata loop_transfer.dat tv ti
end
.endc
.end
