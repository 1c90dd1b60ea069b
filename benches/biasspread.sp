* detector bias spread, one mismatch sample

.include circuits/pixel.spice
.include circuits/dibias.spice
.include benches/detector.spice

* supplies and references through their source resistance
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VDETREF vdetref_source 0 2.60
RDETREF vdetref_source vdetref 100
VDETCOM detcom_source 0 2.62
RDETCOM detcom_source detcom 100
VRST vrst_source 0 0.20
RRST vrst_source vrst 100
VCON vcon_source 0 1.40
RCON vcon_source col 100

* replica bias sink
* replica and hold sinks
IBDI ibdi 0 100n
RBDI ibdi 0 10G
IBHOLD ibhold 0 1u
RBHOLD ibhold 0 10G

* reset phase: gate line on, integration node held at VRST
RON vdd on 1k
RONB on_b 0 1k
RHOLD hold 0 1k
RHOLDB vdd hold_b 1k
RRST_LINE vdd rst 1k
RSEL sel 0 1k
RPRE vdd pre_b 1k
RINJ inj 0 1k

Xbias vdetref vdetref ibdi ibhold on on_b hold hold_b vg vdd 0 dibias
Xpixel det vg inj rst sel pre_b vrst vdetref col vdd 0 pixel
Xdetector det detcom detector iph=0.425n on_at_start=1

.control
op
let vdet_mv = (v(det) - v(vdetref)) * 1000
let vg_v = v(vg)
echo "vg_v = $&vg_v"
echo "vdet_mv = $&vdet_mv"
.endc
.end
