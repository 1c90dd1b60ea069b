* output buffer loop gain on its own select and on the line
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include circuits/colsel.spice
.include benches/line.spice

.param vlevel=1.5 vinj=0 iinj=0 vsig=0
.options method=gear reltol=1e-4

* feed the supplies, the bias and the other columns' outputs
* Each copy has its own bias and supply, so supply_ua is the unloaded copy's.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vddd}
vbias vsupb 0 {vdd}
ibias vsupb ibbuf 2u
rbias vsupb ibbuf 1g
ibiasl vsupb ibbufl 2u
rbiasl vsupb ibbufl 1g
vothers others 0 1.5
vneighbour neighbour 0 1.5

* drive the inputs from the hold node through its source resistance
vsrc src 0 dc {vlevel} ac {vsig}
rsrc src in 1k
vsrcl srcl 0 dc {vlevel}
rsrcl srcl inl 1k

* break the loop between OUT and FB, buffer on its own open select
* Nothing but the open switch holds the select's line side.
xdut in fb out ibbuf vdd 0 outbuf
vx fb out dc 0 ac {vinj}
ix 0 fb dc 0 ac {iinj}
vsel sel 0 0
xsel sel out line_open vddd vdd 0 colsel

* break the loop of a second copy, its select closed onto the line
xdutl inl fbl outl ibbufl vddl 0 outbuf
vxl fbl outl dc 0 ac {vinj}
ixl 0 fbl dc 0 ac {iinj}
vsell sell 0 {vddd}
xsell sell outl line_in vddd vddl 0 colsel
xline line_in line_out neighbour others vddl 0 line

.control
* step the input level across the span
compose levels values 1.0 1.25 1.5 1.75 2.09
let k = 0
foreach tag 1v00 1v25 1v50 1v75 2v09
  let level = levels[k]
  alterparam vlevel = $&level

  * inject a voltage
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 100 1g
  let tv = -v(out)/v(fb)
  let tvl = -v(outl)/v(fbl)
  set vplot = $curplot

  * inject a current
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 100 1g
  let ti = i(vx)/(1 - i(vx))
  let til = i(vxl)/(1 - i(vxl))

  * write both injections of each load for the loop-gain script
  let tv = {$vplot}.tv
  let tvl = {$vplot}.tvl
  wrdata loop_unloaded_{$tag}.dat tv ti
  wrdata loop_line_{$tag}.dat tvl til
  let k = k + 1
end

* check the quiescent output on both loads at the ends of the span
alterparam vinj = 0
alterparam iinj = 0
alterparam vlevel = 1.0
reset
op
let offset_unloaded = (v(out) - v(in))*1e3
let offset_line = (v(line_out) - v(inl))*1e3
echo "offset_unloaded_1v00_mv = $&offset_unloaded"
echo "offset_line_1v00_mv = $&offset_line"
alterparam vlevel = 2.09
reset
op
let offset_unloaded = (v(out) - v(in))*1e3
let offset_line = (v(line_out) - v(inl))*1e3
echo "offset_unloaded_2v09_mv = $&offset_unloaded"
echo "offset_line_2v09_mv = $&offset_line"

* measure the supply current and input capacitance at mid span
* The input is measured on the unloaded copy, its state while the hold node samples.
alterparam vlevel = 1.5
alterparam vsig = 1
reset
op
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"
ac lin 1 100k 100k
let cin = imag(-i(vsrc))/(2*pi*100e3)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* measure the follower gain across the span on both loads, and report the worse
dc vsrc 1.0 2.09 0.01
let npts = length(v(out))
let gain = (v(out)[npts-1] - v(out)[0])/(v(in)[npts-1] - v(in)[0])
let error_unloaded = abs(1 - gain)*100
echo "gain_error_unloaded_pct = $&error_unloaded"
set error_unloaded = "$&error_unloaded"
dc vsrcl 1.0 2.09 0.01
let npts = length(v(line_out))
let gain = (v(line_out)[npts-1] - v(line_out)[0])/(v(inl)[npts-1] - v(inl)[0])
let error_line = abs(1 - gain)*100
echo "gain_error_line_pct = $&error_line"
let gain_error_pct = $error_unloaded
if error_line > gain_error_pct
  let gain_error_pct = error_line
end
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
