* comread read noise in the transfer configuration

.include circuits/pixel.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/colsel.spice
.include benches/line.spice

* supplies and references through their source resistance
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VDETREF vdetref_source 0 2.60
RDETREF vdetref_source vdetref 100
VRST vrst_source 0 0.20
RRST vrst_source vrst 100
VCON vcon_source 0 dc 1.40 ac 1
RCON vcon_source vcon 100
VCLAMP vclamp_source 0 1.50
RCLAMP vclamp_source vclamp 100

* bias currents
IBCOL vdd ibcol 2u
RBCOL vdd ibcol 10G
IBBUF vdd ibbuf 2u
RBBUF vdd ibbuf 10G

* transfer: pixel selected, amplifier reset open, clamp open, sample closed
RSEL vdd sel 1k
RPIXRST pixrst 0 1k
RPRE vdd pre_b 1k
RVG vdd vg 1k
RINJ inj 0 1k
RCOLRST colrst 0 1k
RCOLRSTB vdd colrst_b 1k
RCLAMPON clamp 0 1k
RCLAMPB vdd clamp_b 1k
RSAMPLE vdd sample 1k
RSAMPLEB sample_b 0 1k

Xpixel det vg inj pixrst sel pre_b vrst vdetref col vdd 0 pixel
RDET det vdetref 1Meg
XWCOL col 0 cparasitic c=2p
Xamp col col amp_out vcon colrst colrst_b ibcol vdd 0 colamp
Xcds amp_out hold vclamp clamp clamp_b sample sample_b vdd 0 cds
Xbuf hold buf_out buf_out ibbuf vdd 0 outbuf

* column select closed onto the output line, read at the next stage
VDDD vddd_source 0 {vddd}
RVDDD vddd_source vddd 1
RSELECTON vddd select_on 1k
Xsel select_on buf_out line_in vddd vdd 0 colsel
Xline line_in out neighbour others vdd 0 line
VOTHERS others_source 0 1.5
ROTHERS others_source others 1k
VNEIGHBOUR neighbour_source 0 1.5
RNEIGHBOUR neighbour_source neighbour 1k

* analysis aids, open across the band: DC paths for the floating nodes
LAIDCA col amp_out 1G
LAIDX hold vclamp 1G

* bench-only probes: corner's Cs and Cint in pF, temperature from a tc1 resistor
VCAP cap_probe 0 {cap_carea/1.5e-15}
RCAP cap_probe 0 1Meg
VTPROBE t_probe 0 1
RTPROBE t_probe 0 1 tc1=1

.control
echo "note: the read noise is an estimate, from .noise of the transfer configuration plus the computed CDS kTC"
op
let amp_v = v(amp_out)
let hold_v = v(hold)
let vcon_v = v(vcon)
let vclamp_v = v(vclamp)
echo "op_amp_out_v = $&amp_v"
echo "op_hold_v = $&hold_v"
let amp_offset_mv = abs(amp_v - vcon_v) * 1000
let hold_offset_mv = abs(hold_v - vclamp_v) * 1000
echo "op_amp_offset_mv = $&amp_offset_mv"
echo "op_hold_offset_mv = $&hold_offset_mv"
let temp_k = 27 + (1 / abs(i(vtprobe)) - 1) + 273.15
let cap_scale = v(cap_probe)
echo "temp_k = $&temp_k"
echo "cap_scale = $&cap_scale"

noise v(out) VCON dec 20 100 100meg
setplot noise2
let onoise_uv = onoise_total * 1e6
echo "onoise_uv = $&onoise_uv"

* amplifier's share, at its own output
noise v(amp_out) VCON dec 20 100 100meg
setplot noise4
let amp_onoise_uv = onoise_total * 1e6
echo "amp_onoise_uv = $&amp_onoise_uv"
.endc
.end
