* gate line settling after the line switch closes
.include circuits/dibias.spice
.include benches/array.spice

.options method=gear reltol=1e-4

* supplies and references through their source resistance
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 1
VDETREF vdetref_source 0 2.6
RDETREF vdetref_source vdetref 100
VRST vrst_source 0 0.2
RRST vrst_source vrst 100
IBDI ibdi 0 100n

* line switch closing at 10 us, at VDD level with 20 ns edges
VON on_source 0 pulse(0 {vdd} 10u 20n 20n 1 2)
RON on_source on 1k
VONB onb_source 0 pulse({vdd} 0 10u 20n 20n 1 2)
RONB onb_source onb 1k

* replica bias driving a 512-row line
Xbias vdetref vdetref ibdi on onb vg vdd 0 dibias
* the other global lines as in the reset phase, and the bus held by its
* amplifier
Xarray vg vdd 0 0 0 vdetref vrst vdd 0 array_load pixels=512

.control
save v(vg)
tran 0.2u 500u

* time from the switch closing until the line stays within 1 mV of its level
meas tran vg_final find v(vg) at=499u
meas tran t1mv when v(vg)=vg_final+0.001 fall=last
let settle_us = (t1mv - 10u) * 1e6
echo "vg_v = $&vg_final"
echo "settle_us = $&settle_us"
.endc
.end
