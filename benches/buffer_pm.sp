* output buffer loop gain
.include circuits/outbuf.spice

.param vlevel=1.5 vinj=0 iinj=0 vsig=0
.options method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vbias vsupb 0 {vdd}
ibias vsupb ibbuf 2u
rbias vsupb ibbuf 1g

* input from the hold node through its source resistance
vsrc src 0 dc {vlevel} ac {vsig}
rsrc src in 1k

* buffer with the loop broken between OUT and FB
xdut in fb out ibbuf vdd 0 outbuf
vx fb out dc 0 ac {vinj}
ix 0 fb dc 0 ac {iinj}
cload out 0 5p

.control
* step the input level across the span
compose levels values 1.0 1.25 1.5 1.75 2.09
let k = 0
foreach tag 1v00 1v25 1v50 1v75 2v09
  let level = levels[k]
  alterparam vlevel = $&level

  * voltage injection
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 40 100 1g
  let tv = -v(out)/v(fb)
  set vplot = $curplot

  * current injection
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 40 100 1g
  let ti = i(vx)/(1 - i(vx))

  * both injections for the loop-gain script
  let tv = {$vplot}.tv
  wrdata loop_{$tag}.dat tv ti
  let k = k + 1
end

* supply current and input capacitance at mid span
alterparam vlevel = 1.5
alterparam vinj = 0
alterparam iinj = 0
alterparam vsig = 1
reset
op
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"
ac lin 1 100k 100k
let cin = imag(-i(vsrc))/(2*pi*100e3)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"

* follower gain across the span
dc vsrc 1.0 2.09 0.01
let npts = length(v(out))
let gain = (v(out)[npts-1] - v(out)[0])/(v(in)[npts-1] - v(in)[0])
let gain_error_pct = abs(1 - gain)*100
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
