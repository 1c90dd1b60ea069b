* level shifter switching

.include circuits/lvlshift.spice

.options method=gear reltol=1e-4

* supplies and a logic input with real edges
VSUPPLY vdd 0 {vdd}
VLOGIC vddd 0 {vddd}
VDRIVE drive 0 pulse(0 {vddd} 1u 5n 5n 3u 8u)
RDRIVE drive in 1k

* shifter with a control line's load on both outputs
XSHIFT in out outb vddd vdd 0 lvlshift
COUT out 0 5p
COUTB outb 0 5p

.control
save v(in) v(out) v(outb) v(vdd) v(vddd)
tran 0.1n 8u 0 20n

* delays from the input's half level to the output's
let vddd_half = v(vddd)[0] / 2
let vdd_half = v(vdd)[0] / 2
meas tran t_in_rise when v(in)=$&vddd_half rise=1
meas tran t_out_rise when v(out)=$&vdd_half rise=1
meas tran t_in_fall when v(in)=$&vddd_half fall=1
meas tran t_out_fall when v(out)=$&vdd_half fall=1
let rise_delay_ns = (t_out_rise - t_in_rise) * 1e9
let fall_delay_ns = (t_out_fall - t_in_fall) * 1e9
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"

* final levels within 10% of the rails
meas tran out_high find v(out) at=3.9u
meas tran outb_low find v(outb) at=3.9u
meas tran out_low find v(out) at=7.9u
meas tran outb_high find v(outb) at=7.9u
let supply = v(vdd)[0]
let level_failures = (out_high lt 0.9*supply) + (outb_low gt 0.1*supply) + (out_low gt 0.1*supply) + (outb_high lt 0.9*supply)
echo "level_failures = $&level_failures"
.endc
.end
