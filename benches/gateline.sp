* gate line settling after the line switch closes
.include circuits/dibias.spice
.include benches/array.spice

.options method=gear reltol=1e-4

* supply, references and IBDI ramping up in the first microsecond, as in
* the column benches
VDD vdd_source 0 pwl(0 0 1u {vdd})
RVDD vdd_source vdd 1
VDETREF vdetref_source 0 pwl(0 0 1u 2.60)
RDETREF vdetref_source vdetref 100
VRST vrst_source 0 pwl(0 0 1u 0.20)
RRST vrst_source vrst 100
IBDI ibdi 0 pwl(0 0 1u 100n)
RBDI ibdi 0 10G
IBHOLD ibhold 0 pwl(0 0 1u 1u)
RBHOLD ibhold 0 10G

* Time from power-up to the line switch closing. The replica's gate comes
* up with VDD at power-up, so a switch that closes early finds it high.
.param t_on=70u

* line switch at VDD level with 20 ns edges
VON on_source 0 pwl(0 0 {t_on} 0 {t_on + 20n} {vdd})
RON on_source on 1k
VONB onb_source 0 pwl(0 0 1u {vdd} {t_on} {vdd} {t_on + 20n} 0)
RONB onb_source onb 1k
RHOLD hold 0 1k
RHOLDB vdd hold_b 1k

* replica bias driving a 512-row line; the other global lines as in the
* reset phase, and the bus held by its amplifier
Xbias vdetref vdetref ibdi ibhold on onb hold hold_b vg vdd 0 dibias
Xarray vg vdd 0 0 0 vdetref vrst vdd 0 array_load pixels=512

* bench-only probe of the switch time in s
VTON ton_probe 0 {t_on}
RTON ton_probe 0 1Meg

.tran 0.2u {t_on + 450u}

.control
save v(vg) v(ton_probe)
run

* time from the switch closing until the line stays within 1 mV of its level
let t_switch = v(ton_probe)[0]
let t_final = t_switch + 440u
meas tran vg_final find v(vg) at=$&t_final
meas tran t1mv when v(vg)=vg_final+0.001 fall=last
let settle_us = (t1mv - t_switch) * 1e6
echo "vg_v = $&vg_final"
echo "settle_us = $&settle_us"
.endc
.end
