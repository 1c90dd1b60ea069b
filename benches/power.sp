* comread power by block, short frame

* The column is drawn out here as in circuits/column.spice, with the same
* nets and wire loads, so that every block can sit on its own supply source.
* A change to column.spice must be copied here.

.include circuits/pixel.spice
.include circuits/dibias.spice
.include circuits/colamp.spice
.include circuits/cds.spice
.include circuits/outbuf.spice
.include circuits/lvlshift.spice
.include circuits/colsel.spice
.include benches/detector.spice
.include benches/sequencer.spice
.include benches/array.spice
.include benches/line.spice

* solve with KLU, as the frame bench does
.options method=gear reltol=1e-4 klu

* Split supplies, each through its own source resistance
* Every source ramps up from zero in the first microsecond, as in
* benches/supplies.spice, so the operating point is the trivial one.
VDDPIX vdd_pixels_source 0 pwl(0 0 1u {vdd})
RVDDPIX vdd_pixels_source vdd_pixels 1
VDDAMP vdd_amp_source 0 pwl(0 0 1u {vdd})
RVDDAMP vdd_amp_source vdd_amp 1
VDDCDS vdd_cds_source 0 pwl(0 0 1u {vdd})
RVDDCDS vdd_cds_source vdd_cds 1
VDDBUF vdd_buffer_source 0 pwl(0 0 1u {vdd})
RVDDBUF vdd_buffer_source vdd_buffer 1
VDDLS vdd_shifters_source 0 pwl(0 0 1u {vdd})
RVDDLS vdd_shifters_source vdd_shifters 1
VDDDLS vddd_shifters_source 0 pwl(0 0 1u {vddd})
RVDDDLS vddd_shifters_source vddd_shifters 1
VDDDROW vddd_rows_source 0 pwl(0 0 1u {vddd})
RVDDDROW vddd_rows_source vddd_rows 1
VROWS vrows_source 0 pwl(0 0 1u {vdd})
RROWS vrows_source vrows 1

* references through their source resistance
VDETREF vdetref_source 0 pwl(0 0 1u 2.60)
RDETREF vdetref_source vdetref 100
VDETCOM detcom_source 0 pwl(0 0 1u 2.62)
RDETCOM detcom_source detcom 100
VRST vrst_source 0 pwl(0 0 1u 0.20)
RRST vrst_source vrst 100
VCON vcon_source 0 pwl(0 0 1u 1.40)
RCON vcon_source vcon 100

* the other columns' buses, held at VCON by their own amplifiers, for the
* row select loads
VBUSES buses_source 0 pwl(0 0 1u 1.40)
RBUSES buses_source buses 100
VCLAMP vclamp_source 0 pwl(0 0 1u 1.50)
RCLAMP vclamp_source vclamp 100

* bias currents, each from the supply of the block it biases
IBDI ibdi 0 pwl(0 0 1u 100n)
RBDI ibdi 0 10G
IBHOLD ibhold 0 pwl(0 0 1u 1u)
RBHOLD ibhold 0 10G
IBCOL vdd_amp ibcol pwl(0 0 1u 2u)
RBCOL vdd_amp ibcol 10G
IBBUF vdd_buffer ibbuf pwl(0 0 1u 2u)
RBBUF vdd_buffer ibbuf 10G

* test input, held at zero
VTEST vtest_source 0 0
RTEST vtest_source vtest 100

* logic inputs with real edges, short reset build
VINT int_source 0 pwl(0 0 10u 0 10.005u {vddd} 300u {vddd} 300.005u 0)
RINT int_source int 1k
CINT int 0 0.1p
VRSTN rstn_source 0 pwl(0 0 2u 0 2.005u {vddd})
RRSTN rstn_source rst_n 1k
CRSTN rst_n 0 0.1p
VTESTEN testen_source 0 0
RTESTEN testen_source test 1k

* Timestep guard, bench only: breakpoints every 8 ns while the sequencer's
* outputs can change. d_cosim cannot step Icarus back in time, so an analog
* step must stay shorter than its 10 ns output delay around those events.
VGUARD0 guard0 0 pulse(0 1 0 8n 8n 8n 32n 94)
RGUARD0 guard0 0 1Meg
VGUARD1 guard1 0 pulse(0 1 9.9u 8n 8n 8n 32n 25)
RGUARD1 guard1 0 1Meg
VGUARD2 guard2 0 pulse(0 1 210u 8n 8n 8n 32n 25)
RGUARD2 guard2 0 1Meg
VGUARD3 guard3 0 pulse(0 1 260u 8n 8n 8n 32n 25)
RGUARD3 guard3 0 1Meg
VGUARD4 guard4 0 pulse(0 1 299.9u 8n 8n 8n 32n 80)
RGUARD4 guard4 0 1Meg
VGUARD5 guard5 0 pulse(0 1 349.9u 8n 8n 8n 32n 820)
RGUARD5 guard5 0 1Meg

* sequencer in co-simulation, 250 us reset phase
Xseq int rst_n pix_rst gate_on gate_hold det_preset col_rst clamp sample
+ row0 row1 row2 row3 row4 overrun selt0 selt1 selb0 selb1 vddd_rows 0 sequencer_short

* row drivers, each with the rest of its 640-pixel row
XROW0 row0 sel0 sel0_b vddd_rows vrows 0 lvlshift
XROW1 row1 sel1 sel1_b vddd_rows vrows 0 lvlshift
XROW2 row2 sel2 sel2_b vddd_rows vrows 0 lvlshift
XROW3 row3 sel3 sel3_b vddd_rows vrows 0 lvlshift
XROW4 row4 sel4 sel4_b vddd_rows vrows 0 lvlshift
XRL0 sel0 vrst buses vdd_pixels 0 row_load
XRL1 sel1 vrst buses vdd_pixels 0 row_load
XRL2 sel2 vrst buses vdd_pixels 0 row_load
XRL3 sel3 vrst buses vdd_pixels 0 row_load
XRL4 sel4 vrst buses vdd_pixels 0 row_load pixels=640

* control level shifters
XLSRST pix_rst rstl pix_rst_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSGATE gate_on gate_hv gate_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSHOLD gate_hold hold_hv hold_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSPRE det_preset preset_hv prel vddd_shifters vdd_shifters 0 lvlshift
XLSCOL col_rst col_rst_hv col_rst_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSCLAMP clamp clamp_hv clamp_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSSAMPLE sample sample_hv sample_hv_b vddd_shifters vdd_shifters 0 lvlshift
XLSTEST test test_hv test_hv_b vddd_shifters vdd_shifters 0 lvlshift

* replica bias and gate line
Xbias vdetref vdetref ibdi ibhold gate_hv gate_hv_b hold_hv hold_hv_b vgl vdd_pixels 0 dibias

* charge amplifier on the column bus
Xamp col col amp_out vcon col_rst_hv col_rst_hv_b ibcol vdd_amp 0 colamp

* correlated double sampling
Xcds amp_out hold vclamp clamp_hv clamp_hv_b sample_hv sample_hv_b vdd_cds 0 cds

* output buffer, unity gain
Xbuf hold buf_out buf_out ibbuf vdd_buffer 0 outbuf

* column select onto the output line, on the level shifters' supplies
Xsel selt0 buf_out line_in vddd_shifters vdd_shifters 0 colsel

* Test injection switch onto the Cinj line
* Its wells go on the level shifters' supply, which drives its gates.
XMTESTN injl test_hv vtest 0 sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTESTP injl test_hv_b vtest vdd_shifters sg13_hv_pmos w=4u l=0.4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTESTOFF injl test_hv_b 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* column wiring, 512 rows
XWCOL col 0 cparasitic c=2p
XWRST rstl 0 cparasitic c=2p
XWPRE prel 0 cparasitic c=2p
XWINJ injl 0 cparasitic c=2p
XWAMP amp_out 0 cparasitic c=20f

* pixels: P0 zero-charge reference, P1 to P3 lit
Xp0 det0 vgl injl rstl sel0 vdd_pixels vrst vdetref col vdd_pixels 0 pixel
RP0 det0 vrst 1Meg
Xp1 det1 vgl injl rstl sel1 prel vrst vdetref col vdd_pixels 0 pixel
Xd1 det1 detcom detector iph=0.2n
Xp2 det2 vgl injl rstl sel2 prel vrst vdetref col vdd_pixels 0 pixel
Xd2 det2 detcom detector iph=0.425n
Xp3 det3 vgl injl rstl sel3 prel vrst vdetref col vdd_pixels 0 pixel
Xd3 det3 detcom detector iph=0.65n

* rest of the array on the global lines
Xarray vgl rstl prel injl col vdetref vrst vdd_pixels 0 array_load

* output line from the column, at the far end, to the next stage
Xline line_in out neighbour others vdd_buffer 0 line
VOTHERS others_source 0 pwl(0 0 1u 1.5)
ROTHERS others_source others 1k
VNEIGHBOUR neighbour_source 0 pwl(0 0 1u 1.5)
RNEIGHBOUR neighbour_source neighbour 1k

.control
save v(pix_rst) v(gate_on) v(row4) v(selt0)
+ v(vdd_pixels_source) v(vdd_amp_source) v(vdd_cds_source) v(vdd_buffer_source)
+ v(vdd_shifters_source) v(vddd_shifters_source) v(vddd_rows_source) v(vrows_source)
+ v(vdetref_source) v(vcon_source) v(vclamp_source) v(vrst_source)
+ i(vddpix) i(vddamp) i(vddcds) i(vddbuf) i(vddls) i(vdddls) i(vdddrow) i(vrows)
+ i(vdetref) i(vcon) i(vclamp) i(vrst)
tran 1u 380u

* phase edges from the sequencer
meas tran t_int_start when v(pix_rst)=0.5 fall=1 td=5u
meas tran t_int_end when v(gate_on)=0.5 fall=1 td=5u
meas tran t_row4 when v(row4)=0.5 fall=1 td=5u
meas tran t_slot4 when v(selt0)=0.5 fall=1 td=$&t_row4
let t_readout_end = t_slot4 + 1u
let reset_us = (t_int_start - 10u) * 1e6
let integration_us = (t_int_end - t_int_start) * 1e6
let readout_us = (t_readout_end - t_int_end) * 1e6
echo "reset_us = $&reset_us"
echo "integration_us = $&integration_us"
echo "readout_us = $&readout_us"

* power drawn from each source
let p_pixels = -v(vdd_pixels_source) * i(vddpix)
let p_amp = -v(vdd_amp_source) * i(vddamp)
let p_cds = -v(vdd_cds_source) * i(vddcds)
let p_buffer = -v(vdd_buffer_source) * i(vddbuf)
let p_shifters = -(v(vdd_shifters_source) * i(vddls) + v(vddd_shifters_source) * i(vdddls))
let p_rows_logic = -v(vddd_rows_source) * i(vdddrow)
let p_rows = -v(vrows_source) * i(vrows)
let p_vdetref = -v(vdetref_source) * i(vdetref)
let p_vcon = -v(vcon_source) * i(vcon)
let p_vclamp = -v(vclamp_source) * i(vclamp)
let p_vrst = -v(vrst_source) * i(vrst)

* The frame bench's power_uw counts VDD, VDDD and the references but not
* VROWS, so the row drivers' high side is kept out of the frame's sum.
let p_frame = p_pixels + p_amp + p_cds + p_buffer + p_shifters + p_rows_logic + p_vdetref + p_vcon + p_vclamp + p_vrst
let p_total = p_frame + p_rows

* average each over the frame and over each phase
meas tran pixels_avg avg p_pixels from=10u to=$&t_readout_end
meas tran amp_avg avg p_amp from=10u to=$&t_readout_end
meas tran cds_avg avg p_cds from=10u to=$&t_readout_end
meas tran buffer_avg avg p_buffer from=10u to=$&t_readout_end
meas tran shifters_avg avg p_shifters from=10u to=$&t_readout_end
meas tran rows_logic_avg avg p_rows_logic from=10u to=$&t_readout_end
meas tran rows_avg avg p_rows from=10u to=$&t_readout_end
meas tran vdetref_avg avg p_vdetref from=10u to=$&t_readout_end
meas tran vcon_avg avg p_vcon from=10u to=$&t_readout_end
meas tran vclamp_avg avg p_vclamp from=10u to=$&t_readout_end
meas tran vrst_avg avg p_vrst from=10u to=$&t_readout_end
meas tran frame_avg avg p_frame from=10u to=$&t_readout_end
meas tran total_avg avg p_total from=10u to=$&t_readout_end
meas tran reset_avg avg p_frame from=10u to=$&t_int_start
meas tran integration_avg avg p_frame from=$&t_int_start to=$&t_int_end
meas tran readout_avg avg p_frame from=$&t_int_end to=$&t_readout_end

* print in uW
let pixels_uw = pixels_avg * 1e6
let colamp_uw = amp_avg * 1e6
let cds_uw = cds_avg * 1e6
let outbuf_uw = buffer_avg * 1e6
let lvlshift_uw = shifters_avg * 1e6
let row_drivers_vddd_uw = rows_logic_avg * 1e6
let row_drivers_vrows_uw = rows_avg * 1e6
let vdetref_uw = vdetref_avg * 1e6
let vcon_uw = vcon_avg * 1e6
let vclamp_uw = vclamp_avg * 1e6
let vrst_uw = vrst_avg * 1e6
let power_uw = frame_avg * 1e6
let total_uw = total_avg * 1e6
let reset_phase_uw = reset_avg * 1e6
let integration_phase_uw = integration_avg * 1e6
let readout_phase_uw = readout_avg * 1e6
echo "pixels_uw = $&pixels_uw"
echo "colamp_uw = $&colamp_uw"
echo "cds_uw = $&cds_uw"
echo "outbuf_uw = $&outbuf_uw"
echo "lvlshift_uw = $&lvlshift_uw"
echo "row_drivers_vddd_uw = $&row_drivers_vddd_uw"
echo "row_drivers_vrows_uw = $&row_drivers_vrows_uw"
echo "vdetref_uw = $&vdetref_uw"
echo "vcon_uw = $&vcon_uw"
echo "vclamp_uw = $&vclamp_uw"
echo "vrst_uw = $&vrst_uw"
echo "power_uw = $&power_uw"
echo "total_uw = $&total_uw"
echo "reset_phase_uw = $&reset_phase_uw"
echo "integration_phase_uw = $&integration_phase_uw"
echo "readout_phase_uw = $&readout_phase_uw"

* Weight the phases as in the frame bench
* Its full sequencer build resets for 500 us and integrates for 1500 us,
* where this frame has 250 us and 40 us.
let full_frame_uw = (500 * reset_phase_uw + 1500 * integration_phase_uw + readout_us * readout_phase_uw) / (2000 + readout_us)
echo "full_frame_uw = $&full_frame_uw"
.endc
.end
