* pixel test-mode readback

.include circuits/pixel.spice
.include circuits/dibias.spice
.include benches/array.spice

.options method=gear reltol=1e-4

* supplies and references through their source resistance
VDD vdd_source 0 pwl(0 0 1u {vdd})
RVDD vdd_source vdd 1
VDETREF vdetref_source 0 pwl(0 0 1u 2.60)
RDETREF vdetref_source vdetref 100
VRST vrst_source 0 pwl(0 0 1u 0.20)
RRST vrst_source vrst 100
VCON vcon_source 0 pwl(0 0 1u 1.40)
RCON vcon_source col 1k
IBDI ibdi 0 pwl(0 0 1u 100n)
RBDI ibdi 0 10G
IBHOLD ibhold 0 pwl(0 0 1u 1u)
RBHOLD ibhold 0 10G

* controls at VDD level with 20 ns edges: a ramp frame, VTEST returned,
* then a Tint = 0 reference frame, with the preset on but for the end of
* each reset phase and the integration, as the sequencer drives it
VGATE gate_source 0 pwl(0 0 10u 0 10.02u {vdd} 2010u {vdd} 2010.02u 0
+ 2050u 0 2050.02u {vdd} 2400u {vdd} 2400.02u 0)
RGATE gate_source gate 1k
VGATEB gateb_source 0 pwl(0 {vdd} 10u {vdd} 10.02u 0 2010u 0 2010.02u {vdd}
+ 2050u {vdd} 2050.02u 0 2400u 0 2400.02u {vdd})
RGATEB gateb_source gate_b 1k
VHOLD hold_source 0 pwl(0 0 2011u 0 2011.02u {vdd} 2049u {vdd} 2049.02u 0
+ 2401u 0 2401.02u {vdd})
RHOLD hold_source hold 1k
VHOLDB holdb_source 0 pwl(0 {vdd} 2011u {vdd} 2011.02u 0 2049u 0 2049.02u {vdd}
+ 2401u {vdd} 2401.02u 0)
RHOLDB holdb_source hold_b 1k
VPREB preb_source 0 pwl(0 0 210u 0 210.02u {vdd} 2010.5u {vdd} 2010.52u 0
+ 2250u 0 2250.02u {vdd} 2400.5u {vdd} 2400.52u 0)
RPREB preb_source pre_b 1k
VRSTON rst_source 0 pwl(0 {vdd} 510u {vdd} 510.02u 0 2020u 0 2020.02u {vdd}
+ 2400u {vdd} 2400.02u 0)
RRSTON rst_source rst 1k
VSEL sel_source 0 0
RSEL sel_source sel 1k

* test ramp on the Cinj line, 2.0 V over the 1.5 ms integration
VTEST vtest_source 0 pwl(0 0 110u 0 2010u 2.5333 2030u 2.5333 2040u 0)
RTEST vtest_source inj 100

* pixel under test, the replica bias and the rest of the array
Xpixel det gate_line inj rst sel pre_b vrst vdetref col vdd 0 pixel
Xbias vdetref vdetref ibdi ibhold gate gate_b hold hold_b gate_line vdd 0 dibias
Xarray gate_line rst pre_b inj col vdetref vrst vdd 0 array_load pixels=511

* line loads: 512 rows of Cinj line and column bus
XWINJ inj 0 cparasitic c=2p
XWCOL col 0 cparasitic c=2p

.control
save v(xpixel.intg) v(inj) v(rst) v(gate)
tran 1u 2420u

* integration edges of the ramp frame and the reference frame
meas tran t_start when v(rst)=1.5 fall=1
meas tran t_end when v(gate)=1.5 fall=1
meas tran t_ref when v(gate)=1.5 fall=2
meas tran ramp_start find v(inj) at=$&t_start
meas tran ramp_end find v(inj) at=$&t_end
let step_v = ramp_end - ramp_start

* integration node after each frame
let t_read_test = t_end + 5u
let t_read_ref = t_ref + 5u
meas tran intg_test find v(xpixel.intg) at=$&t_read_test
meas tran intg_ref find v(xpixel.intg) at=$&t_read_ref

* inputs of scripts/pixel_readback.tcl
* Print them to nine digits: echo keeps six, which moves the error's fourth digit.
set numdgt=9
let intg_test_v = intg_test
let intg_ref_v = intg_ref
print step_v intg_test_v intg_ref_v
.endc
.end
